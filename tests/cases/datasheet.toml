# Datasheet table test configuration
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "cg"
figure = "channel.cg_db"
min = 8
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 4
unit = "nV/rtHz"
corners = ["tt"]

[[spec]]
name = "startup"
figure = "startup.tail_ua"
min = 100
unit = "uA"
at = {ramp = ["1u", "100u"]}

[[spec]]
name = "model_cg"
figure = "model.cg_error_db"
max = 0.5
unit = "dB"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 8
unit = "mV"
samples = 3
statistic = "sigma"
stretch = true

[[spec]]
name = "offset_mean"
figure = "offset.offset_mv"
min = -8
max = 8
unit = "mV"
samples = 3
statistic = "mean"
stretch = true

[[spec]]
name = "aux_gain_mismatch"
figure = "aux_dc.oip3_gain_dc_db"
min = 4
unit = "dB"
samples = 3
corners = ["tt", "ss_hot"]
