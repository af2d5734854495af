* vga_stage1, written by tanvo netlist from design/sizes.toml, which is the file to edit
.subckt vga_stage1 VDD VSS INP INN OUTP OUTN I1 I2 IB VCM
XMR1 I1 I1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMRT IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 I2 I2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMRB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM1A OUTN INP SA VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM1B OUTP INN SB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMNA OUTP INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNB OUTN INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMTA SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=44 ad=6.38 as=6.67 pd=56.76 ps=59.34
XMTB SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=44 ad=6.38 as=6.67 pd=56.76 ps=59.34
XMB SA NBG SB VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMBR NBG NBG MID VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBF NBG NSH VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMDB NBG IT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC NP1 I1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMCD NP1 NP1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMTF IT NP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMLB NT NP1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMLA NT I2 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=2 nf=13 ad=2.03 as=2.03 pd=18.06 ps=18.06
XMLD NT NT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMLT NTD NT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMLR NTD NTD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMLC NTR NT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMRR NTR NTR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMPA OUTN GA VSRC VSRC sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMPB OUTP GB VSRC VSRC sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMFA VDD OUTN FA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMFB VDD OUTP FB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMSA GA NTD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMSB GB NTD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMHA OUTN NSH VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMHB OUTP NSH VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMPR OR GR VSRC VSRC sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMFR VDD OR FR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR GR NTD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMTR OR NTR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMDT TD IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 YD CMS TD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 NSH OR TD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDL1 YD YD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDL2 NSH YD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMET TE IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XME1 YE CMS TE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME2 NHD VCM TE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEL1 YE YE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEL2 NHD YE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHD VSRC NHD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XRDA SA MID VSS sky130_fd_pr__res_high_po_0p35 l=3
XRDB MID SB VSS sky130_fd_pr__res_high_po_0p35 l=3
XRFA FA GA VSS sky130_fd_pr__res_high_po_0p35 l=0.6
XRFB FB GB VSS sky130_fd_pr__res_high_po_0p35 l=0.6
XRFR FR GR VSS sky130_fd_pr__res_high_po_0p35 l=3
XRSA OUTN CMS VSS sky130_fd_pr__res_high_po_0p35 l=20
XRSB OUTP CMS VSS sky130_fd_pr__res_high_po_0p35 l=20
XRZE NHD NZE VSS sky130_fd_pr__res_high_po_0p35 l=14
XCSA OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCSB OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCCD NSH VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCCE NZE VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCLM CMS NHD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends vga_stage1
