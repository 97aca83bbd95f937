# ------------------------------------------------------------------------------
# figures.awk              Named figures of an ngspice log
# ------------------------------------------------------------------------------
# ngspice prints a scalar as "name = value". The last line of each name in
# the variable names stands, and every name must have one with a number.

BEGIN {
    count = split(names, wanted, " ")
    if (count == 0) {
        print "figures.awk: no figure is named" > "/dev/stderr"
        failed = 1
        exit 1
    }
    for (k = 1; k <= count; k++) {
        asked[wanted[k]] = 1
    }
}

NF == 3 && $2 == "=" && ($1 in asked) {
    value[$1] = $3
}

END {
    if (failed) {
        exit 1
    }
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    for (k = 1; k <= count; k++) {
        name = wanted[k]
        if (!(name in value)) {
            printf "%s: no figure %s\n", FILENAME, name > "/dev/stderr"
            missing = 1
        } else if (value[name] !~ number) {
            printf "%s: figure %s is %s, not a number\n", FILENAME, name, value[name] > "/dev/stderr"
            missing = 1
        }
    }
    if (missing) {
        exit 1
    }
    for (k = 1; k <= count; k++) {
        printf "%s = %.6g\n", wanted[k], value[wanted[k]]
    }
}
