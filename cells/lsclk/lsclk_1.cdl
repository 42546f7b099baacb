* Relay-Shift lsclk_1: clock level shifter up, VDDL (0.3-0.5 V) input A -> VDDH (1.8 V) output X = A,
* with the lightest load on the VDDL clock net. Hand-written schematic (from the circuit, not extracted),
* kit CDL style: w and l in um, m = fingers, w per finger. Sizes: cells/lsclk/lsclk_1.sizes.tcl
* (cells/lsclk/sweep.tcl); `tclsh cells/sizes_check.tcl cdl` checks every device against it.
*   VDDL inverter        MNA/MPA   A -> AB (VDDL pfet in its own VDDL well)
*   input nfet (lvt)     MN1       gate A, drain N0 (with the VDDL inverter, the only gates on A); cascodes
*                                  MNK1 (N0 -> N1) and MNK (N0 -> F1), gates VDDL, keep the 1.8 V swings of N1 and
*                                  F1 off A (no Miller charge through MN1's overlap)
*   pull-down (lvt)      MN2       gate AB, pulls Y down while A is low
*   Wilson mirror        MP2       diode VDDH -> M (gate = drain = M)
*                        MP1       gate M, VDDH -> N1: mirrors MP2's current into the input branch
*                        MP3       gate N1, M -> Y: the feedback; once Y has switched no branch current flows
*   buffer (no stage conducts through while its input moves slowly):
*     stage 1 Y -> S1    MPO (pull-up); MNO (pull-down) through the cascode MNK to N0: footed by MN1 itself
*     stage 2 S1 -> S2   MPB; MNB footed by MNH2 (gate AB): cut while A is high
*     S1/S2 latch        MNS1A (gate S2) - MNS1B (gate S3) - MNS1C (gate Y): S1 -> VGND only between S2's rise
*                        and S3's fall on A's rise
*     stage 3 S2 -> S3   MPCY (gate Y, head) - MPC; MNC - MNCY (gate Y, foot)
*     S3/S4 latch        MND/MPD (S3 -> S4) with the keeper MPA3 (gate S4, VDDH -> S3)
*     S4 -> S5           MNE/MPE
*     drive S5 -> X      MNX/MPX (X = A)
.SUBCKT lsclk_1 A VDDL VDDH VGND X
*.PININFO A:I VDDL:I VDDH:I VGND:I X:O
MMNA AB A VGND VGND nfet_01v8_lvt m=1 w=0.42 l=0.25 mult=1
MMPA AB A VDDL VDDL pfet_01v8 m=1 w=0.84 l=0.18 mult=1
MMN1 N0 A VGND VGND nfet_01v8_lvt m=1 w=0.42 l=0.25 mult=1
MMNK1 N1 VDDL N0 VGND nfet_01v8_lvt m=1 w=0.84 l=0.15 mult=1
MMN2 Y AB VGND VGND nfet_01v8_lvt m=2 w=0.84 l=0.5 mult=1
MMP2 M M VDDH VDDH pfet_01v8 m=2 w=0.84 l=0.5 mult=1
MMP1 N1 M VDDH VDDH pfet_01v8 m=1 w=0.42 l=1.25 mult=1
MMP3 Y N1 M VDDH pfet_01v8_hvt m=1 w=0.42 l=0.75 mult=1
MMPO S1 Y VDDH VDDH pfet_01v8_hvt m=1 w=0.42 l=1.0 mult=1
MMNO S1 Y F1 VGND nfet_01v8 m=1 w=0.42 l=0.25 mult=1
MMNK F1 VDDL N0 VGND nfet_01v8_lvt m=2 w=0.56 l=0.15 mult=1
MMPB S2 S1 VDDH VDDH pfet_01v8_hvt m=1 w=0.42 l=0.25 mult=1
MMNB S2 S1 F2 VGND nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMNH2 F2 AB VGND VGND nfet_01v8_lvt m=2 w=0.84 l=0.2 mult=1
MMNS1A S1 S2 G1 VGND nfet_01v8 m=1 w=0.42 l=0.18 mult=1
MMNS1B G1 S3 G2 VGND nfet_01v8 m=1 w=0.42 l=0.18 mult=1
MMNS1C G2 Y VGND VGND nfet_01v8 m=1 w=0.42 l=0.18 mult=1
MMPCY H3 Y VDDH VDDH pfet_01v8_hvt m=1 w=0.42 l=0.18 mult=1
MMPC S3 S2 H3 VDDH pfet_01v8_hvt m=1 w=0.42 l=0.18 mult=1
MMNC S3 S2 F3 VGND nfet_01v8 m=1 w=0.42 l=0.18 mult=1
MMNCY F3 Y VGND VGND nfet_01v8 m=1 w=0.42 l=0.18 mult=1
MMPA3 S3 S4 VDDH VDDH pfet_01v8_hvt m=1 w=0.42 l=0.75 mult=1
MMND S4 S3 VGND VGND nfet_01v8 m=1 w=0.42 l=0.5 mult=1
MMPD S4 S3 VDDH VDDH pfet_01v8_hvt m=1 w=0.84 l=0.5 mult=1
MMNE S5 S4 VGND VGND nfet_01v8 m=2 w=0.42 l=0.5 mult=1
MMPE S5 S4 VDDH VDDH pfet_01v8_hvt m=2 w=0.84 l=0.5 mult=1
MMNX X S5 VGND VGND nfet_01v8 m=2 w=0.58 l=0.18 mult=1
MMPX X S5 VDDH VDDH pfet_01v8_hvt m=2 w=1.16 l=0.2 mult=1
.ENDS lsclk_1
