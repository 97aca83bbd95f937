# ------------------------------------------------------------------------------
# offset.awk               Mean and spread of the Monte Carlo offsets
# ------------------------------------------------------------------------------
# Each file is the figures of one run, in a folder named after its seed.

FNR == 1 {
    files++
    seed = FILENAME
    sub(/\/figures\.txt$/, "", seed)
    sub(/.*\//, "", seed)
}

$1 == "vos_mv" && $2 == "=" && NF == 3 {
    if ($3 !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/) {
        printf "%s: vos_mv is %s, not a number\n", FILENAME, $3 > "/dev/stderr"
        failed = 1
        exit 1
    }
    count++
    sample[count] = $3 + 0
    printf "%-8s  vos_mv = %.4f\n", seed, $3
}

END {
    if (failed) {
        exit 1
    }
    if (count != samples || files != samples) {
        printf "offset.awk: %d offsets in %d files, not %d\n", count, files, samples > "/dev/stderr"
        exit 1
    }
    for (k = 1; k <= count; k++) {
        sum += sample[k]
    }
    mean = sum / count
    for (k = 1; k <= count; k++) {
        squares += (sample[k] - mean) ^ 2
    }
    printf "vos_mean_mv = %.4f\n", mean
    printf "vos_sigma_mv = %.4f\n", sqrt(squares / (count - 1))
}
