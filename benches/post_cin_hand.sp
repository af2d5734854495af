* post amplifier: input capacitance from one input device's capacitances and the gains around it, against the admittance
.include post_bench.inc
vsig sig 0 dc 0 ac 1

* copies of the input device, biased later at its operating point, with ac on the drain, the source or the bulk
vgate_d gd 0 dc 1.2
vdrain_d dd 0 dc 1 ac 1
vsource_d sd 0 dc 0.5
vbulk_d bd 0 dc 0
xcgd dd gd sd bd sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
vgate_s gs 0 dc 1.2
vdrain_s ds 0 dc 1
vsource_s ss 0 dc 0.5 ac 1
vbulk_s bs 0 dc 0
xcgs ds gs ss bs sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
vgate_b gb 0 dc 1.2
vdrain_b db 0 dc 1
vsource_b sb 0 dc 0.5
vbulk_b bb 0 dc 0 ac 1
xcgb db gb sb bb sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* a copy of the neutraliser capacitor with ac on one plate
vna na 0 dc 0 ac 1
vnb nb 0 dc 0
xcn na nb sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

.control
op
let gate = v(pinp)
let drain = v(xdut.xn)
let source = v(xdut.sa)
foreach copy d s b
  alter vgate_$copy dc = $&gate
  alter vdrain_$copy dc = $&drain
  alter vsource_$copy dc = $&source
end

* gains at 1 MHz, where the stage is flat, as a hand calculation takes them
ac lin 1 1e6 1e6
let source_gain = real(v(xdut.sa)/v(pinp))
let drain_gain = -real(v(xdut.xn)/v(pinp))
let cross_gain = real(v(xdut.xp)/v(pinp))
set gains = ( $&source_gain $&drain_gain $&cross_gain )
destroy all

ac lin 1 300e6 300e6
let omega = 2*pi*300e6
let cgd = imag(i(vgate_d))/omega
let cgs = imag(i(vgate_s))/omega
let cgb = imag(i(vgate_b))/omega
let cn = imag(i(vnb))/omega

* Cgs follows the source, Cgd sees one plus the gain to its drain, the neutraliser one minus the gain to XP
let source_gain = $gains[1]
let drain_gain = $gains[2]
let cross_gain = $gains[3]
let hand = cgs*(1 - source_gain) + cgd*(1 + drain_gain) + cgb + cn*(1 - cross_gain)
let cin_hand_ff = hand*1e15
let cin_ff = imag(i(vsp)/v(pinp))/omega*1e15
let cgs_ff = cgs*1e15
let cgd_ff = cgd*1e15
let cgb_ff = cgb*1e15
let neutraliser_ff = cn*1e15
print cin_hand_ff cin_ff cgs_ff cgd_ff cgb_ff neutraliser_ff source_gain drain_gain cross_gain
.endc
.end
