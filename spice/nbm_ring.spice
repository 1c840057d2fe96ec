*==============================================================================
* nbm_ring.spice
* Ring of sixteen delay cells with tap buffers
*==============================================================================
* Cell 0 holds the pulse during reset. Every tap net carries the next cell's
* PREV, the previous cell's NEXT and one tap buffer. One source feeds the
* cells in turn through SRC. VBP and VBPC set the source alone, and VBT
* biases the cells' trip loads. The ring is drawn by layout/nbm_ring.tcl,
* and the benches simulate its extracted netlist, which holds the wiring.

.subckt nbm_ring VDD VSS VBP VBPC VBT NRST T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

*------------------------------------------------------------------------------
* Shared source
*------------------------------------------------------------------------------
Xsource VDD VSS VBP VBPC NRST source nrst_b nbm_source

*------------------------------------------------------------------------------
* Bias decoupling
*------------------------------------------------------------------------------
* Each bias trunk carries one cap_cmim of about 0.5 pF to VDD, the sources'
* rail. More would keep the bias from settling within tEN after EN. VBT has
* its own, because each cell's load cut kicks it through the load's gate.

XCvbp  VBP  VDD cap_cmim w=16e-6 l=20.5e-6 m=1
XCvbpc VBPC VDD cap_cmim w=16e-6 l=20.5e-6 m=1
XCvbt  VBT  VDD cap_cmim w=16e-6 l=20.5e-6 m=1

*------------------------------------------------------------------------------
* Cells
*------------------------------------------------------------------------------
*       VDD VSS VBT SRC    NRST NRST_B LAUNCH ARM PREV  NEXT  TAP
Xcell0  VDD VSS VBT source NRST nrst_b VDD VSS tap15 tap1  tap0  nbm_cell
Xcell1  VDD VSS VBT source NRST nrst_b VSS VDD tap0  tap2  tap1  nbm_cell
Xcell2  VDD VSS VBT source NRST nrst_b VSS VDD tap1  tap3  tap2  nbm_cell
Xcell3  VDD VSS VBT source NRST nrst_b VSS VDD tap2  tap4  tap3  nbm_cell
Xcell4  VDD VSS VBT source NRST nrst_b VSS VDD tap3  tap5  tap4  nbm_cell
Xcell5  VDD VSS VBT source NRST nrst_b VSS VDD tap4  tap6  tap5  nbm_cell
Xcell6  VDD VSS VBT source NRST nrst_b VSS VDD tap5  tap7  tap6  nbm_cell
Xcell7  VDD VSS VBT source NRST nrst_b VSS VDD tap6  tap8  tap7  nbm_cell
Xcell8  VDD VSS VBT source NRST nrst_b VSS VDD tap7  tap9  tap8  nbm_cell
Xcell9  VDD VSS VBT source NRST nrst_b VSS VDD tap8  tap10 tap9  nbm_cell
Xcell10 VDD VSS VBT source NRST nrst_b VSS VDD tap9  tap11 tap10 nbm_cell
Xcell11 VDD VSS VBT source NRST nrst_b VSS VDD tap10 tap12 tap11 nbm_cell
Xcell12 VDD VSS VBT source NRST nrst_b VSS VDD tap11 tap13 tap12 nbm_cell
Xcell13 VDD VSS VBT source NRST nrst_b VSS VDD tap12 tap14 tap13 nbm_cell
Xcell14 VDD VSS VBT source NRST nrst_b VSS VDD tap13 tap15 tap14 nbm_cell
Xcell15 VDD VSS VBT source NRST nrst_b VSS VDD tap14 tap0  tap15 nbm_cell

*------------------------------------------------------------------------------
* Tap buffers
*------------------------------------------------------------------------------
Xbuffer0  VDD VSS tap0  T0  nbm_tapbuf
Xbuffer1  VDD VSS tap1  T1  nbm_tapbuf
Xbuffer2  VDD VSS tap2  T2  nbm_tapbuf
Xbuffer3  VDD VSS tap3  T3  nbm_tapbuf
Xbuffer4  VDD VSS tap4  T4  nbm_tapbuf
Xbuffer5  VDD VSS tap5  T5  nbm_tapbuf
Xbuffer6  VDD VSS tap6  T6  nbm_tapbuf
Xbuffer7  VDD VSS tap7  T7  nbm_tapbuf
Xbuffer8  VDD VSS tap8  T8  nbm_tapbuf
Xbuffer9  VDD VSS tap9  T9  nbm_tapbuf
Xbuffer10 VDD VSS tap10 T10 nbm_tapbuf
Xbuffer11 VDD VSS tap11 T11 nbm_tapbuf
Xbuffer12 VDD VSS tap12 T12 nbm_tapbuf
Xbuffer13 VDD VSS tap13 T13 nbm_tapbuf
Xbuffer14 VDD VSS tap14 T14 nbm_tapbuf
Xbuffer15 VDD VSS tap15 T15 nbm_tapbuf

.ends nbm_ring
