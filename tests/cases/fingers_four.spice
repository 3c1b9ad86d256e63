* cell, extracted by Magic
.subckt cell d g s b y
X0 d g s b sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.1p pd=1.2u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X2 y g b b sg13_lv_pmos ad=0.3p pd=2.2u as=0.3p ps=2.2u w=2u l=0.13u pre_layout=0
X3 d g s b sg13_lv_nmos ad=0.5p pd=9u as=0 ps=9u w=1u l=0.13u pre_layout=0
X4 d y cap_cmim l=6.5u w=6.5u
X5 s g d b sg13_lv_nmos ad=0.2p pd=1.5u as=0.6p ps=1.9u w=1u l=0.13u pre_layout=0
C0 d s 1.5e-15
Cw1 y vss 2.0e-16
.ends cell
