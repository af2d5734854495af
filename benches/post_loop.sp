* post amplifier: return ratio of the CMFB and reference loops, by voltage and current injection at their amplifier outputs
.include post_sources.inc

* xdut is the cell with NCM and NRF each cut into a driver side and a load side, written by tanvo.loopbench
vsig sig 0 dc 0
vsp inp pinp 0
vsn inn pinn 0
xdut vdd 0 pinp pinn outp outn vref vocm ib cmfb_drive cmfb_load reference_drive reference_load vga_post_loop
clp outp 0 1p
cln outn 0 1p

* 0 V and 0 A at dc, so both loops stay closed and the operating point is the cell's own
vcmfb cmfb_load cmfb_drive dc 0 ac 0
icmfb 0 cmfb_drive dc 0 ac 0
vreference reference_load reference_drive dc 0 ac 0
ireference 0 reference_drive dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
echo "loop_settings = 1"
echo "y_00 = 0"

* 1 V in series, then 1 A into the driver side, one loop at a time while the other stays closed
alter @vcmfb[acmag] = 1
ac dec 40 1 1e10
wrdata cmfb_v_00 v(cmfb_drive) v(cmfb_load)
destroy all
alter @vcmfb[acmag] = 0
alter @icmfb[acmag] = 1
ac dec 40 1 1e10
wrdata cmfb_i_00 i(vcmfb)
destroy all
alter @icmfb[acmag] = 0

alter @vreference[acmag] = 1
ac dec 40 1 1e10
wrdata reference_v_00 v(reference_drive) v(reference_load)
destroy all
alter @vreference[acmag] = 0
alter @ireference[acmag] = 1
ac dec 40 1 1e10
wrdata reference_i_00 i(vreference)
destroy all
.endc
.end
