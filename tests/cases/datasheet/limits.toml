[[spec]]
name = "trim_gain_fwd"
figure = "trim.gain_fwd_db"
min = 8.5
max = 9.5
unit = "dB"
about = "trimmed S21 at 16 GHz"

[[spec]]
name = "noise_fwd"
figure = "noise.nf_fwd_db"
max = 6.0
unit = "dB"
about = "noise figure at 16 GHz"

[[spec]]
name = "output_p1db"
figure = "model.op1db_dbm"
min = -2.0
unit = "dBm"
about = "output P1dB (model)"
stretch = true

[[spec]]
name = "band_s11_fwd"
figure = "sparam.s11_max_fwd_db"
max = -6.0
unit = "dB"
about = "highest |S11| from 8 to 24 GHz"
