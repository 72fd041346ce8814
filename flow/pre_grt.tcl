# The detailed router works out pin access again on its own, so we skip the global router's
# pass. On this block each pass cost more than a quarter of the flow's CPU time.
rename pin_access ""
proc pin_access {args} {
    puts "pin access left to the detailed router"
}
