* ============================================================================
* nasbiquad_comparator.spice  StrongARM latch comparator with SR latch
* ============================================================================

.subckt nasbiquad_comparator VDD VSS INP INN CLK OUT

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
* 120 um2 per device gives 0.43 mV sigma of threshold offset across the pair
xm1  dn   INP  tail VSS sky130_fd_pr__nfet_01v8 w=20   l=6    ad=5.8   as=5.8   pd=40.6 ps=40.6
xm2  dp   INN  tail VSS sky130_fd_pr__nfet_01v8 w=20   l=6    ad=5.8   as=5.8   pd=40.6 ps=40.6
* weak tail, the kickback spreads over the 80 ns before the decision
xm0  tail CLK  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Regenerative latch
* ----------------------------------------------------------------------------
* long devices keep the latch offset small against the pair gain
xm3  lm   lp   dn   VSS sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58
xm4  lp   lm   dp   VSS sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58
xm5  lm   lp   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58
xm6  lp   lm   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
* minimum length for a fast precharge, width for a low on-resistance
xm7  lm   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm8  lp   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm9  dn   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm10 dp   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* The latch nodes drive one inverter each and never the SR latch itself. A
* NAND latch on lm and lp loads them unequally by its held state, which gave
* a hysteresis larger than 1 mV.
xm11 sb   lm   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm12 sb   lm   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm13 rb   lp   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm14 rb   lp   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* sb rises when INP is above INN and sets OUT, both sit low in precharge
xm15 sp1  rb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm16 OUT  outb sp1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm17 OUT  rb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm18 OUT  outb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm19 sp2  sb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm20 outb OUT  sp2  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm21 outb sb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm22 outb OUT  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cwdn   dn   VSS 3f
cwdp   dp   VSS 3f
cwlm   lm   VSS 2f
cwlp   lp   VSS 2f
cwtail tail VSS 3f
cwsb   sb   VSS 1f
cwrb   rb   VSS 1f
cwoutb outb VSS 1f
cwout  OUT  VSS 2f

.ends nasbiquad_comparator
