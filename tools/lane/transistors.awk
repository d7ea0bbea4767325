# Transistor count of an expanded ngspice listing
# usage: awk -f tools/lane/transistors.awk LISTING

BEGIN { listed = 0; transistors = 0; bad = 0 }

# take the element lines of the listing, "  NN : name nodes ..."
/^[ \t]*[0-9]+ : / {
    listed++
    name = tolower($3)
    if (name !~ /^[nm]\./)
        next

    # a MOS device names its model among its fields
    model = ""
    for (i = 4; i <= NF; i++) {
        field = tolower($i)
        if (field == "nmos_lvt" || field == "pmos_lvt") {
            model = field
            break
        }
    }
    if (model == "") {
        print "transistors: no MOS model on line " FNR ": " name > "/dev/stderr"
        bad++
        next
    }
    transistors++
}

END {
    if (listed == 0) {
        print "transistors: no expanded listing in the input" > "/dev/stderr"
        exit 1
    }
    if (bad > 0 || transistors == 0) {
        print "transistors: " transistors " transistors, " bad " devices not read" > "/dev/stderr"
        exit 1
    }
    print "lane_transistors = " transistors
}
