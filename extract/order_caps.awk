# ----------------------------------------------------------------------------
# order_caps.awk : capacitor cards in a fixed order
# ----------------------------------------------------------------------------
# Each C card gets its two nodes sorted, the cards are sorted by node pair,
# and renumbered. Every other line keeps its place; the cards go where the
# first one stood.

function flush_caps(    n, i, keys, key, parts) {
    n = 0
    for (key in caps) keys[++n] = key
    # insertion sort keeps this free of gawk extensions
    for (i = 2; i <= n; i++) {
        key = keys[i]
        j = i - 1
        while (j > 0 && keys[j] > key) { keys[j + 1] = keys[j]; j-- }
        keys[j + 1] = key
    }
    for (i = 1; i <= n; i++) {
        split(keys[i], parts, SUBSEP)
        printf "C%d %s %s %s\n", i - 1, parts[1], parts[2], caps[keys[i]]
    }
}

/^C/ {
    a = $2; b = $3
    if (b < a) { t = a; a = b; b = t }
    key = a SUBSEP b
    if (key in caps) {
        printf "order_caps: two capacitors between %s and %s\n", a, b > "/dev/stderr"
        exit 1
    }
    caps[key] = $4
    held = 1
    next
}

/^\.ends/ && held { flush_caps(); held = 0 }

{ print }
