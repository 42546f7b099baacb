* VDDL driver chain of the Relay-Shift sign-off benches (owner: circuit/sizing).
* vddl_inv is the VDDL inverter of lsup_1 (MNA/MPA of cells/lsup/lsup_1.sizes.tcl, chosen by the
* leakage balance of cells/lsup/sweep.tcl step 2): a long-L lvt nfet against a standard-Vt pfet, whose
* off currents match at tt 27 C (Ioff_p/Ioff_n = 1.01) and whose Ion/Ioff margin on both sides stays
* >= 60 at every section (tt ss ff sf fs), 27/50 C and VDDL 0.3/0.5 V. A minimum standard-Vt inverter
* does not switch at 0.3 V in ss or fs (../shared/notes/circuits.md).
* `make vddl-chain` proves it switches at every sign-off condition with bounded edges
* (build/char/vddl_chain/chain.rpt); the check also fails if these sizes drift from MNA/MPA.
* The inverter it copies (char/chain_check.tcl checks vddl_inv against these devices of that cell's sizes):
* inverter_of: lsup_1 MNA MPA
* Needs the sky130 models: .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <section>
* (scale 1u: w and l below are in um; w is the total width of nf fingers).

.subckt vddl_inv in out vddl vgnd
XMN out in vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.75 nf=2
XMP out in vddl vddl sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 nf=1
.ends vddl_inv

* 20 inverters: out follows in (even count), every stage loaded by the next one
.subckt vddl_chain20 in out vddl vgnd
X1 in n1 vddl vgnd vddl_inv
X2 n1 n2 vddl vgnd vddl_inv
X3 n2 n3 vddl vgnd vddl_inv
X4 n3 n4 vddl vgnd vddl_inv
X5 n4 n5 vddl vgnd vddl_inv
X6 n5 n6 vddl vgnd vddl_inv
X7 n6 n7 vddl vgnd vddl_inv
X8 n7 n8 vddl vgnd vddl_inv
X9 n8 n9 vddl vgnd vddl_inv
X10 n9 n10 vddl vgnd vddl_inv
X11 n10 n11 vddl vgnd vddl_inv
X12 n11 n12 vddl vgnd vddl_inv
X13 n12 n13 vddl vgnd vddl_inv
X14 n13 n14 vddl vgnd vddl_inv
X15 n14 n15 vddl vgnd vddl_inv
X16 n15 n16 vddl vgnd vddl_inv
X17 n16 n17 vddl vgnd vddl_inv
X18 n17 n18 vddl vgnd vddl_inv
X19 n18 n19 vddl vgnd vddl_inv
X20 n19 out vddl vgnd vddl_inv
.ends vddl_chain20
