# Model parameter files: every key but the band table is required

`Params.load` filled a missing key with its typical value. A file without icp, c1 and kvco moved
the bandwidth from 0.929 to 1.109 MHz and said nothing. The loader now needs every key but
`bands`, and each error is one line that names the file:

| file | error |
|---|---|
| only `n = 32` | `short.toml: missing keys fref, icp, mismatch, leak, r2, c1, c2, r3, c3, kvco, f0, vtune0, overlap, delay, trim_lsb, duty0, cmp_offset, vdd` |
| `icp = "20u"` | `word.toml: icp must be a number, not '20u'` |
| `icp = ` with no value | `syntax.toml: Invalid value (at line 2, column 7)` |

`make model` takes `CORNER=` (tt by default) and `PARAMS=FILE`. Each corner reads its fitted loop
from `tests/cases/` (tt from `loop_nominal.toml`, ss and ff from `loop_ss.toml` and
`loop_ff.toml`), and any other corner stops with `no model figures for corner sf; there are figures
for tt, ss, ff`. These checks run before the log and the run folder are made, so a refused run
leaves neither behind. The four case files and every file that `fit` writes hold every key,
because `Params.save` writes each field.
