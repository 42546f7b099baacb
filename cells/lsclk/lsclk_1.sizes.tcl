# lsclk_1 device sizes (um). PROVISIONAL (hand simulation at tt 27 C, VDDL 0.3/0.5 V, 1 us input edges):
# the device set, nets and the four-stage output are final; widths and lengths may still move when
# cells/lsclk/sweep.tcl (make sizing) regenerates this file. Why each size: cells/lsclk/sizing.rpt (to come).
# w is the total width, nf the number of fingers (w/nf per finger).
# Circuit (Wilson current mirror): VDDL inverter MNA/MPA makes AB (MPA in its own VDDL well); small lvt
# input nfet MN1 (gate A) pulls N1; lvt MN2 (gate AB) pulls Y down; MP2 diode VDDH -> M, MP1 (gate M)
# mirrors it into N1, MP3 (gate N1) M -> Y: once Y has switched no branch current flows. Standard-Vt
# mirror pfets (lvt ones leaked past MN2 at fs 0.3 V). MP2 is K = 4 x MP1: Y charges at 4 x MN1's
# current. Output: MNO/MPO (Y -> S1) current-limited first stage (narrow long-L hvt pull-up), MNB/MPB
# (S1 -> S2), MNC/MPC (S2 -> S3), drive MNX/MPX (S3 -> X). X = A.
dict set ::sizes lsclk_1 {
    MNA {dev nfet_01v8_lvt w 0.42 l 0.5  nf 1 d AB g A  s VGND b VGND}
    MPA {dev pfet_01v8     w 0.84 l 0.18 nf 1 d AB g A  s VDDL b VDDL}
    MN1 {dev nfet_01v8_lvt w 0.42 l 0.35 nf 1 d N1 g A  s VGND b VGND}
    MN2 {dev nfet_01v8_lvt w 1.68 l 0.5  nf 2 d Y  g AB s VGND b VGND}
    MP2 {dev pfet_01v8     w 1.68 l 0.5  nf 2 d M  g M  s VDDH b VDDH}
    MP1 {dev pfet_01v8     w 0.42 l 0.5  nf 1 d N1 g M  s VDDH b VDDH}
    MP3 {dev pfet_01v8     w 0.42 l 0.5  nf 1 d Y  g N1 s M    b VDDH}
    MNO {dev nfet_01v8     w 0.42 l 0.15 nf 1 d S1 g Y  s VGND b VGND}
    MPO {dev pfet_01v8_hvt w 0.42 l 1.0  nf 1 d S1 g Y  s VDDH b VDDH}
    MNB {dev nfet_01v8     w 0.42 l 0.5  nf 1 d S2 g S1 s VGND b VGND}
    MPB {dev pfet_01v8_hvt w 0.84 l 0.5  nf 1 d S2 g S1 s VDDH b VDDH}
    MNC {dev nfet_01v8     w 0.42 l 0.15 nf 1 d S3 g S2 s VGND b VGND}
    MPC {dev pfet_01v8_hvt w 0.84 l 0.15 nf 1 d S3 g S2 s VDDH b VDDH}
    MNX {dev nfet_01v8     w 0.84 l 0.18 nf 2 d X  g S3 s VGND b VGND}
    MPX {dev pfet_01v8_hvt w 1.68 l 0.18 nf 2 d X  g S3 s VDDH b VDDH}
}
