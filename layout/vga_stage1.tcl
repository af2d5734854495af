source [file join [file dirname [info script]] lib.tcl]

layout::run vga_stage1 cells/vga_stage1.spice build/gds/vga_stage1.gds {
    layout::supplies VDD VSS
    layout::sides left {INP INN I1 I2 IB VCM} right {OUTP OUTN}
    layout::signals {INP INN OUTP OUTN SA SB GA GB FA FB MID}

    # A name given n times is drawn as n pieces that share its fingers.  The
    # pieces named by -flip are upside down, so that the input sources of the
    # A half and the load drains of the B half leave without crossing their
    # device.  The tails are current sources, whose contacts can do with less
    # metal1.
    layout::group input {dummy MNA M1A M1B M1B M1A MNB dummy} -flip M1A
    layout::group tail_a {dummy MTA dummy} -lines 2 -coverage 25 -mirror
    layout::group tail_b {dummy MTB dummy} -lines 2 -coverage 25 -mirror
    layout::group bypass {MB MBR} -mirror
    layout::group degeneration {RDA RDB} -segment 5
    layout::group loads {dummy MPA MPB MPB MPA dummy MPR} -flip {MPB MPR}
    layout::group share_a {MHA} -lines 2 -mirror
    layout::group share_b {MHB} -lines 2 -mirror
    layout::group follower_a {MFA MSA}
    layout::group follower_b {MFB MSB}
    layout::group sense_a {RFA RSA} -segment 5
    layout::group sense_b {RFB RSB} -segment 5
    layout::group sense_cap_a {CSA}
    layout::group sense_cap_b {CSB}

    # replica and the load-law generator
    layout::group replica {MFR MSR MLR MRT MDB}
    layout::group replica_target {MTR MRR} -lines 2
    layout::group replica_resistor {RFR} -segment 5
    layout::group mirrors {MR1 MC MR2 MLA} -lines 2
    layout::group law {MCD MLB MTF} -lines 2
    layout::group law_turn {MLD MLT MLC} -lines 2

    # level amplifiers and their compensation
    layout::group amplifier {MRB MDT MET MD1 MD2 ME1 ME2}
    layout::group amplifier_load {MDL1 MDL2 MEL1 MEL2 MHD MBF}
    layout::group zero {RZE} -segment 8
    layout::group compensation {CCD CCE CLM}

    layout::guard_ring input
    layout::guard_ring tail_a
    layout::guard_ring tail_b
    layout::guard_ring bypass
    layout::guard_ring degeneration
    layout::guard_ring loads
    layout::guard_ring share_a
    layout::guard_ring share_b
    layout::guard_ring follower_a
    layout::guard_ring follower_b
    layout::guard_ring sense_a
    layout::guard_ring sense_b
    layout::guard_ring replica
    layout::guard_ring replica_target
    layout::guard_ring replica_resistor
    layout::guard_ring mirrors
    layout::guard_ring law
    layout::guard_ring law_turn
    layout::guard_ring amplifier
    layout::guard_ring amplifier_load
    layout::guard_ring zero

    # the A half above the middle row and the B half below it, mirrored
    layout::row down {compensation}
    layout::row down {law law_turn zero}
    layout::row down {tail_a share_a follower_a sense_a sense_cap_a} -back {VDD VSS I1 NSH NTD}
    layout::row up {bypass degeneration input loads} -back {INN OUTP GB SB VSRC OR GR}
    layout::row up {tail_b share_b follower_b sense_b sense_cap_b} -back {VDD VSS I1 NSH NTD}
    layout::row up {replica replica_target replica_resistor amplifier amplifier_load}
    layout::row up {mirrors}
}
