# ------------------------------------------------------------------------------
# table.awk                gm/ID table from the sweep's wrdata output
# ------------------------------------------------------------------------------
# wrdata writes the sweep's scale as the first column and a line of names
# before every device. The names become the header once, and the scale is
# dropped, as the table's own vgs_v holds |VGS|.

BEGIN {
    OFS    = "\t"
    number = "^[-+]?[0-9]+(\\.[0-9]*)?([eE][-+]?[0-9]+)?$"
}

function fail(message) {
    print FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

# ==== Names ===================================================================

$1 == "v-sweep" {
    names = $2
    for (i = 3; i <= NF; i++) names = names OFS $i
    if (header == "") {
        header = names
        print "# " header
    } else if (names != header) {
        fail("line " FNR " names other columns")
    }
    next
}

# ==== Points ==================================================================

{
    if (header == "") fail("line " FNR " comes before the names")
    if (NF != 13) fail("line " FNR " has " NF - 1 " columns, not 12")
    for (i = 2; i <= NF; i++)
        if ($i !~ number) fail("line " FNR " holds " $i)

    step = rows % points
    if (step == 0 && $6 != 0) fail("line " FNR " starts a group at VGS " $6)
    if (step > 0 && $6 <= vgs) fail("line " FNR " does not raise VGS")
    vgs = $6
    rows++

    line = $2
    for (i = 3; i <= NF; i++) line = line OFS $i
    print line
}

# ==== Count ===================================================================

END {
    if (!failed && rows != expected) {
        print FILENAME ": " rows + 0 " rows, not " expected > "/dev/stderr"
        exit 1
    }
}
