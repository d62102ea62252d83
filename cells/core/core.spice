* core -- the loop front end's core as the tile uses it: the reference (iref), the phase detector
* (gilbert_pd), the VCO (vco) and the level shift between the VCO and the PD's switching quad
* (vco_buffer, the buffer issue 8's VCO-driven bench settled on), 3.3 V devices only. The cells
* are instances (the layout keeps the same hierarchy, layout/core.tcl); this file holds no device
* of its own and no ideal element.
*
* Inside the core:
*   IPD   the reference's PD bias output into the PD's IBIAS pin (the PD's tail follows the trim)
*   IVB   the reference's buffer bias output into the buffer's IB pin (2 units, about 26 nA at tt
*         and the untrimmed code; the buffer takes 4x into each follower's pull-up)
*   VOP/VON  the VCO's own outputs into the buffer; the buffer's outputs VCOP/VCON drive the
*         PD's quad (V1P/V1N)
* Pins, and why each is there:
*   VDD VSS        the one 3.3 V supply and ground (the substrate ties of every cell are on VSS)
*   T0 T1 T2 T3    the reference's trim bits (the tile's scan register drives them)
*   V2P V2N        the PD's lower-pair inputs: the reference signal the loop locks to
*   OUTP OUTN      the PD's outputs (the loop filter's input; the balanced modulator's output)
*   ICTL           the VCO's control-current input (current into the pin; the loop's
*                  voltage-to-current stage will drive it)
*   ILO IHI        the reference's range outputs (current out of the pin): the control range's
*                  low and high ends, for the loop's control stage and for trimming on the tester
*   VCOP VCON      the buffered VCO outputs (the quad's drive), for the divider and the test mux
*                  later; both are brought out so that a load on one side does not unbalance
*                  the quad
.include ../iref/iref.spice
.include ../gilbert_pd/gilbert_pd.spice
.include ../vco/vco.spice
.include ../vco_buffer/vco_buffer.spice
.subckt core VDD VSS T0 T1 T2 T3 V2P V2N OUTP OUTN ICTL ILO IHI VCOP VCON
XIREF VDD VSS T0 T1 T2 T3 ILO IHI IPD IVB iref
XPD   VDD VSS IPD VCOP VCON V2P V2N OUTP OUTN gilbert_pd
XVCO  VDD VSS ICTL VOP VON vco
XBUF  VDD VSS IVB VOP VON VCOP VCON vco_buffer
.ends core
