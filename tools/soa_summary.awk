# Largest voltage over the kit's SOA limits for each block and quantity, from an
# ngspice log run with SWSOA = 1. Only the transient counts: the operating-point
# iterations before "Initial Transient Solution" pass through voltages that
# the circuit never sees.
/Initial Transient Solution/ { transient = 1 }
transient && /has exceeded/ {
    count = split($2, path, ".")
    block = ""
    for (i = 2; i < count - 1; i++) {
        if (path[i] ~ /^x(dut|analog|open)$/) continue
        block = block (block == "" ? "" : ".") path[i]
    }
    split($4, quantity, "=")
    value = quantity[2] + 0
    if (value < 0) value = -value
    key = block " " quantity[1]
    if (!(key in largest) || value > largest[key]) largest[key] = value
    limit[key] = $NF
}
END {
    for (key in largest) printf "%s %.2f %s\n", key, largest[key], limit[key]
}
