# MDAC1 whose cs_pf nests one list in itself through YAML aliases, 9^10 entries when expanded
resolution_bits: 10
stage: 1
stage_bits: 1.5
n_left: 9
cs_pf: [&l0 [x, x, x, x, x, x, x, x, x], &l1 [*l0, *l0, *l0, *l0, *l0, *l0, *l0, *l0, *l0], &l2 [*l1, *l1, *l1, *l1, *l1, *l1, *l1, *l1, *l1], &l3 [*l2, *l2, *l2, *l2, *l2, *l2, *l2, *l2, *l2], &l4 [*l3, *l3, *l3, *l3, *l3, *l3, *l3, *l3, *l3], &l5 [*l4, *l4, *l4, *l4, *l4, *l4, *l4, *l4, *l4], &l6 [*l5, *l5, *l5, *l5, *l5, *l5, *l5, *l5, *l5], &l7 [*l6, *l6, *l6, *l6, *l6, *l6, *l6, *l6, *l6], &l8 [*l7, *l7, *l7, *l7, *l7, *l7, *l7, *l7, *l7], &l9 [*l8, *l8, *l8, *l8, *l8, *l8, *l8, *l8, *l8]]
cf_pf: 1.0
load_pf: 2.0
cmfb_pf: 0.25
sample_rate_msps: 20
t2_ns: 20
full_scale_vpp: 1.0
vdd_v: {min: 3.0, typ: 3.3, max: 3.6}
vcm_v: 1.4
vin_cm_v: 1.2
noise_temperature_k: 300
