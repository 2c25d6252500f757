# sky130 design rules

# Every value the generators use is listed here under the kit's rule name, in um.
namespace eval modmatch::rules {
    variable value [dict create \
        poly.1a     0.150 \
        poly.2      0.210 \
        poly.4      0.075 \
        poly.7      0.250 \
        poly.8      0.130 \
        difftap.1   0.150 \
        difftap.2   0.420 \
        difftap.3   0.270 \
        difftap.8   0.180 \
        difftap.9   0.340 \
        difftap.10  0.180 \
        difftap.11  0.130 \
        licon.1     0.170 \
        licon.2     0.170 \
        licon.5a    0.040 \
        licon.5c    0.060 \
        licon.7     0.120 \
        licon.8     0.050 \
        licon.8a    0.080 \
        licon.11    0.055 \
        licon.14    0.190 \
        licon.15    0.100 \
        li.1        0.170 \
        li.3        0.170 \
        li.5        0.080 \
        ct.1        0.170 \
        ct.2        0.190 \
        m1.1        0.140 \
        m1.2        0.140 \
        m1.4        0.030 \
        m1.5        0.060 \
        m1.6        0.083 \
        via.1a      0.150 \
        via.2       0.170 \
        via.4a      0.055 \
        via.5a      0.085 \
        m2.1        0.140 \
        m2.2        0.140 \
        m2.4        0.055 \
        m2.5        0.085 \
        via2.1a     0.200 \
        via2.2      0.200 \
        via2.4      0.040 \
        via2.4a     0.085 \
        m3.1        0.300 \
        m3.2        0.300 \
        m3.4        0.065 \
        m3.6        0.240 \
        via3.1      0.200 \
        via3.4      0.060 \
        via3.5      0.090 \
        npc.2       0.270 \
        nwell.1     0.840 \
        nwell.2a    1.270 \
        grid        0.005 \
        lu.2       15.000 \
    ]

    # Magic grows NPC by this and shrinks it back when it writes GDS, which merges NPC
    # gaps of up to twice the value. It comes from the kit's Magic tech file, not its rules.
    dict set value magic.npc_close 0.130
}

# Return a rule in nm
proc modmatch::rules::nm {name} {
    variable value
    if {![dict exists $value $name]} {
        error "modmatch: no design rule named $name"
    }
    return [expr {round([dict get $value $name] * 1000.0)}]
}
