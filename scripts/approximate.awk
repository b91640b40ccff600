# Lists each small-signal analysis (.ac or .noise) in ngspice logs whose own
# operating point fell back to a transient: a "Transient op started" note
# between a deck's "small-signal analysis begins" and "ends" markers. After a
# transient operating point ngspice keeps the last time step h in the
# small-signal matrix, which loads every capacitance by about C/h, so such a
# figure is approximate (doc/failures.rst, Small-signal runs after a
# transient search).
# Usage: awk -f scripts/approximate.awk RUN_LOG ...
/small-signal analysis begins/ {
    inside = 1; hit = 0
    label = $0; sub(/:? *small-signal analysis begins.*/, "", label)
    next
}
/small-signal analysis ends/ {
    if (hit) print FILENAME (label == "" ? "" : ": " label)
    inside = 0
    next
}
inside && /Transient op started/ { hit = 1 }
