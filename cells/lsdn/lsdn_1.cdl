* Relay-Shift lsdn_1: level shifter down, VDDH (1.8 V) input A -> VDDL (0.3-0.5 V) output X = A.
* Hand-written schematic (from the circuit, not extracted), kit CDL style: w and l in um, m = fingers,
* w per finger. Sizes: cells/lsdn/lsdn_1.sizes.tcl (cells/lsdn/sweep.tcl); build/sizing/lsdn_1/cdl.rpt checks
* that every device here equals the sizes file.
*   first inverter     MNA/MPA   A -> AB, powered by VDDL, gates taking the 1.8 V input directly
*   second inverter    MNX/MPX   AB -> X (X = A, rail to rail 0 .. VDDL)
* A VDDL-region cell: pfet bodies on VPB (the region's VDDL n-well), nfet bodies on VNB (the p substrate),
* tied to VDDL and VGND by the region's tap cells; VDDH is a pin (the input's level) and connects to nothing inside.
.SUBCKT lsdn_1 A VDDL VDDH VGND VNB VPB X
*.PININFO A:I VDDL:I VDDH:I VGND:I VNB:I VPB:I X:O
MMNA AB A VGND VNB nfet_01v8 m=1 w=0.42 l=0.18 mult=1
MMPA AB A VDDL VPB pfet_01v8 m=1 w=0.55 l=0.15 mult=1
MMNX X AB VGND VNB nfet_01v8_lvt m=1 w=0.5 l=0.5 mult=1
MMPX X AB VDDL VPB pfet_01v8 m=1 w=1.0 l=0.15 mult=1
.ENDS lsdn_1
