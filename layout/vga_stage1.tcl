source [file join [file dirname [info script]] lib.tcl]

layout::run vga_stage1 cells/vga_stage1.spice build/gds/vga_stage1.gds {
    layout::supplies VDD VSS
    layout::sides left {INP INN I1 I2 IB VCM} right {OUTP OUTN}

    # a name given n times is drawn as n pieces that share its fingers
    layout::group input {dummy M1A M1B M1B M1A dummy}
    layout::group tail_a {dummy MTA MTB MTB MTA dummy}
    layout::group tail_b {dummy MTB MTA MTA MTB dummy}
    layout::group loads {dummy MPA MPB MPB MPA dummy MPR}
    layout::group share_a {MHA}
    layout::group share_b {MHB}
    layout::group follower_a {MFA MSA}
    layout::group follower_b {MFB MSB}
    layout::group sense_a {RFA RSA} -segment 5
    layout::group sense_b {RFB RSB} -segment 5
    layout::group sense_cap_a {CSA}
    layout::group sense_cap_b {CSB}

    # bypass, replica and the load-law generator
    layout::group bypass {MB MBR MDB}
    layout::group degeneration {RDA RDB RFR} -segment 5
    layout::group replica {MFR MSR MTR MLR}
    layout::group mirrors {MR1 MC MR2 MLA}
    layout::group law {MCD MLB MLD MLT MBF}

    # level amplifiers and their compensation
    layout::group amplifier {MRB MDT MET MD1 MD2 ME1 ME2}
    layout::group amplifier_load {MDL1 MDL2 MEL1 MEL2 MHD}
    layout::group zero {RZE} -segment 8
    layout::group compensation {CCD CCE}

    layout::guard_ring input
    layout::guard_ring tail_a
    layout::guard_ring tail_b
    layout::guard_ring loads
    layout::guard_ring share_a
    layout::guard_ring share_b
    layout::guard_ring follower_a
    layout::guard_ring follower_b
    layout::guard_ring sense_a
    layout::guard_ring sense_b
    layout::guard_ring bypass
    layout::guard_ring degeneration
    layout::guard_ring replica
    layout::guard_ring mirrors
    layout::guard_ring law
    layout::guard_ring amplifier
    layout::guard_ring amplifier_load
    layout::guard_ring zero

    # Rows run from the top.  Up rows route above themselves and down rows
    # below, so that the A half above the axis mirrors the B half below it.
    layout::row up {law zero compensation}
    layout::row up {amplifier_load amplifier share_a follower_a sense_a sense_cap_a}
    layout::row up {input tail_a loads}
    layout::row down {bypass tail_b degeneration replica}
    layout::row down {mirrors share_b follower_b sense_b sense_cap_b}
}
