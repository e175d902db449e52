include = "signoff/kitemirror.limits.toml"

[[spec]]
name = "vout_offset"
about = "Outputs' common mode against vb1"
figure = "sparam.vout_offset_mv"
min = -30
max = 30
unit = "mV"
corners = ["tt", "ss_hot"]
