* stage 1: return ratio of the level and share loops, by voltage and current injection at their amplifier outputs
.include stage1_sources.inc
.param loop_first=0 loop_last=10
.csparam loop_first={loop_first}
.csparam loop_last={loop_last}

* xdut is the stage with NHD and NSH each cut into a driver side and a load side, written by tanvo.loopbench
xdut vdd 0 inp inn outp outn i1 i2 ib vcm level_drive level_load share_drive share_load vga_stage1_loop
xload vddl 0 outp outn loutp loutn i1l i2l ibl vcm vga_stage1
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}

* 0 V and 0 A at dc, so both loops stay closed and the operating point is the stage's own
vlevel level_load level_drive dc 0 ac 0
ilevel 0 level_drive dc 0 ac 0
vshare share_load share_drive dc 0 ac 0
ishare 0 share_drive dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let count = loop_last - loop_first + 1
echo "loop_settings = $&count"

* 1 V in series, then 1 A into the driver side, one loop at a time while the other stays closed
let k = 0
foreach name 00 01 02 03 04 05 06 07 08 09 10
  if k >= loop_first
    if k <= loop_last
      let yk = -ymax + k*ymax/5
      alterparam y = $&yk
      reset
      echo "y_$name = $&yk"

      alter @vlevel[acmag] = 1
      ac dec 40 1 1e10
      wrdata level_v_$name v(level_drive) v(level_load)
      destroy all
      alter @vlevel[acmag] = 0
      alter @ilevel[acmag] = 1
      ac dec 40 1 1e10
      wrdata level_i_$name i(vlevel)
      destroy all
      alter @ilevel[acmag] = 0

      alter @vshare[acmag] = 1
      ac dec 40 1 1e10
      wrdata share_v_$name v(share_drive) v(share_load)
      destroy all
      alter @vshare[acmag] = 0
      alter @ishare[acmag] = 1
      ac dec 40 1 1e10
      wrdata share_i_$name i(vshare)
      destroy all
    end
  end
  let k = k + 1
end
.endc
.end
