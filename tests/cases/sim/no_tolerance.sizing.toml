[device]
wf_um = 0.50
l_um = 0.13

[operating]
j_ma_per_um = 0.05
dv_v = 0.40
swing_min_v = 0.34
swing_max_v = 0.46

[cell.CML_BUF_1]
nf = 2
