[[spec]]
name = "swing"
figure = "buffer.swing_ppd_v"
min = 0.6
unit = "V"
about = "Buffer swing"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 2.0
unit = "ps"
about = "Integrated jitter"
