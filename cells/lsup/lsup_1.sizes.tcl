# lsup_1 device sizes (um). PROVISIONAL: to be replaced by the output of the committed sizing sweep
# (cells/lsup/sweep.tcl). w is the total width, nf the number of fingers (w/nf per finger).
# Circuit: VDDL inverter (MNA/MPA) makes AB; lvt input pair MN1 (gate A, drain QB) and MN2 (gate AB,
# drain Q); cross-coupled pfets MP1 (gate Q, drain QB) and MP2 (gate QB, drain Q) whose sources N1/N2
# are fed from VDDH through diode-connected hvt pfets MD1/MD2 that limit the contention; VDDH inverter
# MNO/MPO makes X = not QB = A.
dict set ::sizes lsup_1 {
    MNA {dev nfet_01v8_lvt w 0.42 l 0.5  nf 1 d AB g A  s VGND b VGND}
    MPA {dev pfet_01v8_lvt w 0.84 l 0.35 nf 1 d AB g A  s VDDL b VDDL}
    MN1 {dev nfet_01v8_lvt w 2.0  l 0.5  nf 2 d QB g A  s VGND b VGND}
    MN2 {dev nfet_01v8_lvt w 2.0  l 0.5  nf 2 d Q  g AB s VGND b VGND}
    MD1 {dev pfet_01v8_hvt w 0.55 l 1.0  nf 1 d N1 g N1 s VDDH b VDDH}
    MD2 {dev pfet_01v8_hvt w 0.55 l 1.0  nf 1 d N2 g N2 s VDDH b VDDH}
    MP1 {dev pfet_01v8_lvt w 0.42 l 0.35 nf 1 d QB g Q  s N1 b VDDH}
    MP2 {dev pfet_01v8_lvt w 0.42 l 0.35 nf 1 d Q  g QB s N2 b VDDH}
    MNO {dev nfet_01v8     w 0.42 l 0.15 nf 1 d X  g QB s VGND b VGND}
    MPO {dev pfet_01v8_hvt w 0.84 l 0.15 nf 1 d X  g QB s VDDH b VDDH}
}
