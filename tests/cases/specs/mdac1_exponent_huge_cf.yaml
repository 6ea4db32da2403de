# First MDAC of the 10-bit pipeline: the numbers its sizing starts from
resolution_bits: 10
stage: 1
stage_bits: 1.5
n_left: 9
cs_pf: 1.0
cf_pf: 1e400
load_pf: 2.0
cmfb_pf: 0.25
sample_rate_msps: 20
t2_ns: 20
full_scale_vpp: 1.0
vdd_v: {min: 3.0, typ: 3.3, max: 3.6}
vcm_v: 1.4
vin_cm_v: 1.2
noise_temperature_k: 300
