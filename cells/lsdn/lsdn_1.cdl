* Relay-Shift lsdn_1: level shifter down, VDDH (1.8 V) input A -> VDDL (0.3-0.5 V) output X = A, powered by VDDL.
* Hand-written schematic (from the circuit, not extracted), kit CDL style: w and l in um, m = fingers,
* w per finger. Sizes: cells/lsdn/lsdn_1.sizes.tcl (PROVISIONAL until cells/lsdn/sweep.tcl's).
*   first inverter   MNA/MPA  A -> AB, VDDL-powered, gates taking the 1.8 V input directly
*   second inverter  MNX/MPX  AB -> X (X = A, 0 .. VDDL)
*   bodies           VPB (the VDDL region's n well), VNB (p substrate): tied to VDDL / VGND by the region's taps
*   VDDH             a pin only (the row's VDDH rail crosses the cell); nothing inside connects to it
.SUBCKT lsdn_1 A VDDL VDDH VGND VNB VPB X
*.PININFO A:I VDDL:I VDDH:I VGND:I VNB:I VPB:I X:O
MMNA AB A VGND VNB nfet_01v8_lvt m=1 w=0.42 l=0.5 mult=1
MMPA AB A VDDL VPB pfet_01v8_lvt m=1 w=0.42 l=0.5 mult=1
MMNX X AB VGND VNB nfet_01v8_lvt m=1 w=0.5 l=0.5 mult=1
MMPX X AB VDDL VPB pfet_01v8_lvt m=1 w=0.42 l=0.5 mult=1
.ENDS lsdn_1
