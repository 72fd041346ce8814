# layout: tap spines ran into the far bank's capacitor clearance

Each stage carries outp up a met3 spine on its left edge and outn on its right. At first both spines
ran the full height of the stage. Magic's capm.11 and KLayout's capm.2b_a then flagged 16 places where
a spine's end came within 1.0 um of a capacitor in the bank diagonally across: the outn spine met the
upper bank, whose tap is outp, and the outp spine the lower one. Unrelated met3 must keep 1.34 um from
a MIM and 1.2 um from its bottom plate.

Each spine now stops at the last strap it serves, and the lower bank reaches outn on met4, so neither
comes near the other tap's capacitors.
