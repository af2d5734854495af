source [file join [file dirname [info script]] lib.tcl]

layout::run vga_post cells/vga_post.spice build/gds/vga_post.gds {
    layout::supplies VDD VSS
    layout::sides left {INP INN VREF VOCM IB} right {OUTP OUTN}
    layout::signals {INP INN OUTP OUTN XN XP SA SB}

    # the degeneration is as many strips as the sizes file asks for
    set strips [lsort -dictionary [lsearch -all -inline [dict keys $layout::netlist] RD*]]

    # gain stage and followers
    layout::group input {dummy M1A M1B M1B M1A dummy} -flip M1A
    layout::group tail_a {dummy MTA dummy} -lines 2 -coverage 25 -mirror
    layout::group tail_b {dummy MTB dummy} -lines 2 -coverage 25 -mirror
    layout::group degeneration $strips -segment 5
    layout::group sources {dummy MPA MPB MPB MPA dummy} -lines 2
    layout::group loads {RLA RLB} -segment 5
    # each follower's bulk is its source, so each sits in its own isolated p-well
    layout::group followers_a {dummy MFA dummy} -isolated
    layout::group followers_b {dummy MFB dummy} -isolated
    layout::group sinks {dummy MSA MSB MSB MSA dummy} -lines 2 -coverage 25

    # tail reference, bias and CMFB
    layout::group reference_resistor {RRF} -segment 5
    layout::group reference_input {MEA MEB}
    layout::group reference_load {MLA MLB}
    layout::group bias {MIB MIT MCT MND}
    layout::group amplifier_input {MCA MCB}
    layout::group amplifier_load {MPD MPE MPR MPC MCL MCM}
    layout::group sense {RSA RSB RSC RSD} -segment 5
    layout::group neutralisers {CNA CNB CDG}
    layout::group compensation {CCM CRF}

    foreach group {input tail_a tail_b degeneration sources loads followers_a followers_b sinks
                   reference_resistor reference_input reference_load bias
                   amplifier_input amplifier_load sense} {
        layout::guard_ring $group
    }

    layout::row down {compensation amplifier_load amplifier_input}
    layout::row down {sense loads sources} -back {VDD NCM SX}
    layout::row up {neutralisers input degeneration tail_a followers_a sinks followers_b} -back {VSS ND}
    layout::row up {tail_b reference_resistor reference_input reference_load bias} -back {VSS ND}
}
}
