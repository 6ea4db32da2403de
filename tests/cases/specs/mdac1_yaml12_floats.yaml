# specs/mdac1.yaml with every float in a form that YAML 1.2 reads and YAML 1.1 does not
resolution_bits: 10
stage: 1
stage_bits: 15e-1
n_left: 9
cs_pf: 1e0
cf_pf: 1E0
load_pf: 2e+0
cmfb_pf: +.25
sample_rate_msps: 2E1
t2_ns: 2e1
full_scale_vpp: 1e0
vdd_v: {min: 3e0, typ: 33e-1, max: 36E-1}
vcm_v: 14e-1
vin_cm_v: 12e-1
noise_temperature_k: 3e2
