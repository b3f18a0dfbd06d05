* vco_core, extracted by Magic
.subckt vco_core vdd vss tkp tkn ct vtune band2 band1 band0 en iref vgvar
X0 ct__label2xt33 en_n__a_n11536_n49320t4 dtail__dw_n11712_n46856t260 dtail__dw_n11712_n46856t188 sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X2 dtail__dw_n11712_n46856t172 tgate__a_n30590_n74550t13 stail__a_n35790_n66474t27 vdd__label18xt60 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 stail__a_n35790_n66474t0 tgate__a_n30590_n74550t17 dtail__dw_n11712_n46856t105
+ vdd__label18xt18 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X9 dtail__dw_n11712_n46856t39 tgate__a_n30590_n74550t11 rslice__a_n35790_n75608t2 vdd__label18xt72 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X12 iref__label25xt3 iref__label25xt1 sref__a_n35790_n69806t8 vdd__label18xt155 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X30 sslice__a_n1_n2t0 bn2__a_n3_n4t1 vdd__label18xt3 vdd__label18xt3 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=10u l=0.13u pre_layout=0
Rw0 iref iref__label25xt3 40.809
Rw1 tgate__a_n30590_n74550t13 tgate__a_n30590_n74550t17 3.2
.ends vco_core
