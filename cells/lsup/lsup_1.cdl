* Relay-Shift lsup_1: level shifter up, VDDL (0.3-0.5 V) input A -> VDDH (1.8 V) output X = A.
* Hand-written schematic (from the circuit, not extracted), kit CDL style: w and l in um, m = fingers,
* w per finger. Sizes: cells/lsup/lsup_1.sizes.tcl (cells/lsup/sweep.tcl); `make sizing-cdl` checks
* that every device here equals the sizes file.
*   VDDL inverter      MNA/MPA   A -> AB (VDDL pfet in its own VDDL well)
*   input pair (lvt)   MN1 A pulls QB down, MN2 AB pulls Q down
*   diodes (hvt)       MD1/MD2   VDDH -> N1/N2, gate = drain: limit the contention current
*   cross pfets (lvt)  MP1 (gate Q) N1 -> QB, MP2 (gate QB) N2 -> Q, bodies on VDDH
*   output buffer      MNO/MPO   QB -> S1 (current-limited first stage: narrow long-L hvt pull-up)
*                      MNB/MPB   S1 -> S2 (long L: bounded crowbar while S1 moves)
*                      MNC/MPC   S2 -> S3 (sharpening pair: with the slowest VDDL edge QB crosses the
*                      MND/MPD   S3 -> S4  first stage's threshold over milliseconds; five inversions)
*                      MNX/MPX   S4 -> X (the drive, X = A)
.SUBCKT lsup_1 A VDDL VDDH VGND X
*.PININFO A:I VDDL:I VDDH:I VGND:I X:O
MMNA AB A VGND VGND nfet_01v8_lvt m=2 w=0.42 l=0.75 mult=1
MMPA AB A VDDL VDDL pfet_01v8 m=1 w=1.0 l=0.18 mult=1
MMN1 QB A VGND VGND nfet_01v8_lvt m=2 w=1.0 l=0.75 mult=1
MMN2 Q AB VGND VGND nfet_01v8_lvt m=2 w=1.0 l=0.75 mult=1
MMD1 N1 N1 VDDH VDDH pfet_01v8_hvt m=1 w=0.55 l=2.0 mult=1
MMD2 N2 N2 VDDH VDDH pfet_01v8_hvt m=1 w=0.55 l=2.0 mult=1
MMP1 QB Q N1 VDDH pfet_01v8_lvt m=1 w=0.42 l=0.35 mult=1
MMP2 Q QB N2 VDDH pfet_01v8_lvt m=1 w=0.42 l=0.35 mult=1
MMNO S1 QB VGND VGND nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMPO S1 QB VDDH VDDH pfet_01v8_hvt m=1 w=0.42 l=1.0 mult=1
MMNB S2 S1 VGND VGND nfet_01v8 m=1 w=0.42 l=0.5 mult=1
MMPB S2 S1 VDDH VDDH pfet_01v8_hvt m=1 w=0.84 l=0.5 mult=1
MMNC S3 S2 VGND VGND nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMPC S3 S2 VDDH VDDH pfet_01v8_hvt m=1 w=0.84 l=0.15 mult=1
MMND S4 S3 VGND VGND nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMPD S4 S3 VDDH VDDH pfet_01v8_hvt m=1 w=0.84 l=0.15 mult=1
MMNX X S4 VGND VGND nfet_01v8 m=2 w=0.42 l=0.18 mult=1
MMPX X S4 VDDH VDDH pfet_01v8_hvt m=2 w=0.84 l=0.18 mult=1
.ENDS lsup_1
