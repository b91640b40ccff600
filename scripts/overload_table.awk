# Table of make overload-cases from signoff sim's summary lines
# A summary line reads 'overload CORNER code=C kind=K [delay=D]: name=value, ...'.
# A case passes when OUT is within 25 mV of IN and its peak-to-peak is at most
# 10 mV, the overload rows' limits; a case with no figures fails.
BEGIN { printf "%-8s %4s %-12s %11s %8s  %s\n", "corner", "code", "case", "distance_mv", "pp_mv", "verdict" }
/^overload [a-z_]+ code=/ {
    split($0, part, ": ")
    n = split(part[1], head, " ")
    corner = head[2]; code = head[3]; sub(/^code=/, "", code); sub(/\.0$/, "", code)
    kind = ""; delay = ""
    for (i = 4; i <= n; i++) {
        if (head[i] ~ /^kind=/) { kind = head[i]; sub(/^kind=/, "", kind); sub(/\.0$/, "", kind) }
        if (head[i] ~ /^delay=/) { delay = head[i]; sub(/^delay=/, "", delay) }
    }
    name = kind == "1" ? "square" : kind == "2" ? "sine" : "late_" delay
    distance = ""; pp = ""
    m = split(part[2], figure, ", ")
    for (i = 1; i <= m; i++) {
        if (figure[i] ~ /^distance_mv=/) { distance = figure[i]; sub(/^distance_mv=/, "", distance) }
        if (figure[i] ~ /^pp_mv=/) { pp = figure[i]; sub(/^pp_mv=/, "", pp) }
    }
    verdict = (distance != "" && pp != "" && distance + 0 <= 25 && pp + 0 <= 10) ? "pass" : "fail"
    printf "%-8s %4s %-12s %11s %8s  %s\n", corner, code, name, distance == "" ? "-" : distance, pp == "" ? "-" : pp, verdict
}
