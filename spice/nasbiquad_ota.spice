* ============================================================================
* nasbiquad_ota.spice  bulk-driven series-parallel OTA
* ============================================================================

.subckt nasbiquad_ota VDD VSS INP INN OUT TAIL

* ----------------------------------------------------------------------------
* Bulk-driven input quad
* ----------------------------------------------------------------------------
* Gates sit at VSS and the signal drives the n-wells. W/L = 45 puts the
* sources near 0.8 V at the typical tail, just below the 0.9 V wells, and
* L = 2 keeps the channel-to-well capacitance on each input near 0.7 pF.
xp1  dp   VSS  TAIL INP  sky130_fd_pr__pfet_01v8 w=90   l=2    ad=26.1  as=26.1  pd=180.6 ps=180.6
xp2  dp   VSS  TAIL INP  sky130_fd_pr__pfet_01v8 w=90   l=2    ad=26.1  as=26.1  pd=180.6 ps=180.6
xp3  dn   VSS  TAIL INN  sky130_fd_pr__pfet_01v8 w=90   l=2    ad=26.1  as=26.1  pd=180.6 ps=180.6
xp4  dn   VSS  TAIL INN  sky130_fd_pr__pfet_01v8 w=90   l=2    ad=26.1  as=26.1  pd=180.6 ps=180.6

* ----------------------------------------------------------------------------
* Division mirror, INP side
* ----------------------------------------------------------------------------
* 7 parallel units against 7 in series divide by 49. 40 um2 units keep the
* weak-inversion ratio error near 0.8 % per side. The wide device on top of
* each string is a self-cascode that holds the string still, which raises
* the output resistance about 25 times and lowers the ratio by 1.4 %.
xna1 dp   dp   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xna2 dp   dp   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xna3 dp   dp   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xna4 dp   dp   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xna5 dp   dp   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xna6 dp   dp   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xna7 dp   dp   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58

xnb0 OUT  dp   sa0  VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    ad=4.64  as=4.64  pd=32.58 ps=32.58
xnb1 sa0  dp   sa1  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnb2 sa1  dp   sa2  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnb3 sa2  dp   sa3  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnb4 sa3  dp   sa4  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnb5 sa4  dp   sa5  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnb6 sa5  dp   sa6  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnb7 sa6  dp   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Division mirror, INN side
* ----------------------------------------------------------------------------
xnc1 dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnc2 dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnc3 dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnc4 dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnc5 dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnc6 dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnc7 dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58

xnd0 pg   dn   sb0  VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    ad=4.64  as=4.64  pd=32.58 ps=32.58
xnd1 sb0  dn   sb1  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnd2 sb1  dn   sb2  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnd3 sb2  dn   sb3  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnd4 sb3  dn   sb4  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnd5 sb4  dn   sb5  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnd6 sb5  dn   sb6  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58
xnd7 sb6  dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=10   ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Output mirror
* ----------------------------------------------------------------------------
* Two 6 x 20 um devices in series per side give 240 um2 for a ratio error
* near 0.6 %. The 12 x 2 um top device is a self-cascode at 40 times their
* W/L, so the lower pair keeps about 0.1 V across it.
xpa1 pm   pg   VDD  VDD  sky130_fd_pr__pfet_01v8 w=6    l=20   ad=1.74  as=1.74  pd=12.58 ps=12.58
xpa2 pc   pg   pm   VDD  sky130_fd_pr__pfet_01v8 w=6    l=20   ad=1.74  as=1.74  pd=12.58 ps=12.58
xpa3 pg   pg   pc   VDD  sky130_fd_pr__pfet_01v8 w=12   l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58
xpb1 po   pg   VDD  VDD  sky130_fd_pr__pfet_01v8 w=6    l=20   ad=1.74  as=1.74  pd=12.58 ps=12.58
xpb2 oc   pg   po   VDD  sky130_fd_pr__pfet_01v8 w=6    l=20   ad=1.74  as=1.74  pd=12.58 ps=12.58
xpb3 OUT  pg   oc   VDD  sky130_fd_pr__pfet_01v8 w=12   l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58

* The well and wire loads come from the extracted layout.

.ends nasbiquad_ota
