* Relay-Shift lsclk_1: clock level shifter up, VDDL (0.3-0.5 V) input A -> VDDH (1.8 V) output X = A,
* with the lightest load on the VDDL clock net. Hand-written schematic (from the circuit, not extracted),
* kit CDL style: w and l in um, m = fingers, w per finger. Sizes: cells/lsclk/lsclk_1.sizes.tcl
* (cells/lsclk/sweep.tcl); `tclsh cells/sizes_check.tcl cdl` checks every device against it.
*   VDDL inverter        MNA/MPA   A -> AB (VDDL pfet in its own VDDL well)
*   input nfet (lvt)     MN1       gate A, pulls N1 (the mirror's input branch)
*   pull-down (lvt)      MN2       gate AB, pulls Y down while A is low
*   Wilson mirror        MP2       diode VDDH -> M (gate = drain = M)
*                        MP1       gate M, VDDH -> N1: mirrors MP2's current into the input branch
*                        MP3       gate N1, M -> Y: the feedback; once Y has switched no branch current flows
*   output buffer        Schmitt first stage Y -> S1: MNO/MNO2 (stack, middle SN) with feedback MNF (gate S1,
*                        VDDH -> SN), MPO/MPO2 (stack, middle SP) with feedback MPF (gate S1, SP -> VGND):
*                        hysteresis and a regenerative S1 edge, so Y's nA edges cannot make S1 (and X) cross
*                        twice on slow inputs
*                        MNB/MPB   S1 -> S2
*                        MNC/MPC   S2 -> S3
*                        MNX/MPX   S3 -> X (the drive, X = A)
.SUBCKT lsclk_1 A VDDL VDDH VGND X
*.PININFO A:I VDDL:I VDDH:I VGND:I X:O
MMNA AB A VGND VGND nfet_01v8_lvt m=1 w=0.42 l=0.5 mult=1
MMPA AB A VDDL VDDL pfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMN1 N1 A VGND VGND nfet_01v8_lvt m=1 w=0.42 l=0.2 mult=1
MMN2 Y AB VGND VGND nfet_01v8_lvt m=2 w=0.84 l=0.5 mult=1
MMP2 M M VDDH VDDH pfet_01v8 m=2 w=0.84 l=0.5 mult=1
MMP1 N1 M VDDH VDDH pfet_01v8 m=1 w=0.42 l=1.25 mult=1
MMP3 Y N1 M VDDH pfet_01v8_hvt m=1 w=0.42 l=0.75 mult=1
MMNO SN Y VGND VGND nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMNO2 S1 Y SN VGND nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMNF VDDH S1 SN VGND nfet_01v8 m=1 w=0.42 l=4.0 mult=1
MMPO SP Y VDDH VDDH pfet_01v8_hvt m=1 w=0.42 l=1.0 mult=1
MMPO2 S1 Y SP VDDH pfet_01v8_hvt m=1 w=0.42 l=0.25 mult=1
MMPF VGND S1 SP VDDH pfet_01v8_hvt m=1 w=0.42 l=4.0 mult=1
MMNB S2 S1 VGND VGND nfet_01v8 m=1 w=0.42 l=0.5 mult=1
MMPB S2 S1 VDDH VDDH pfet_01v8_hvt m=1 w=0.84 l=0.5 mult=1
MMNC S3 S2 VGND VGND nfet_01v8 m=2 w=0.42 l=0.5 mult=1
MMPC S3 S2 VDDH VDDH pfet_01v8_hvt m=2 w=0.84 l=0.5 mult=1
MMNX X S3 VGND VGND nfet_01v8 m=2 w=0.58 l=0.18 mult=1
MMPX X S3 VDDH VDDH pfet_01v8_hvt m=2 w=1.16 l=0.2 mult=1
.ENDS lsclk_1
