# ------------------------------------------------------------------------------
# rails.awk                Operating point held within the supply rails
# ------------------------------------------------------------------------------
# The file is ngspice's "print all" after an op, one "name = value" a line.
# A branch current, named NAME#branch, is no node and is passed over. Every
# node must lie between -0.1 V and the supply plus 0.1 V.

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (supply !~ number || supply + 0 <= 0) {
        printf "rails.awk: the supply is \"%s\", not a voltage\n", supply > "/dev/stderr"
        failed = 1
        exit 1
    }
    low = -0.1
    high = supply + 0.1
}

# ==== Lines ===================================================================

/^[ \t]*$/ {
    next
}

NF != 3 || $2 != "=" || $3 !~ number {
    printf "%s:%d: not a node's voltage: %s\n", FILENAME, FNR, $0 > "/dev/stderr"
    failed = 1
    exit 1
}

$1 ~ /#branch$/ {
    next
}

{
    nodes++
    if ($3 + 0 < low || $3 + 0 > high) {
        printf "%s: node %s at %s V lies outside %.2f to %.2f V\n", FILENAME, $1, $3, low, high > "/dev/stderr"
        outside++
    }
}

# ==== Verdict =================================================================

END {
    if (failed) {
        exit 1
    }
    if (nodes == 0) {
        printf "rails.awk: %s holds no node\n", FILENAME > "/dev/stderr"
        exit 1
    }
    if (outside > 0) {
        exit 1
    }
}
