# rows of the typical-corner table cases, as the limits file writes them
[[spec]]
name = "temp_drift"
figure = "model.drift_margin_mv"
min = 25

[[spec]]
name = "relock_stretch"
figure = "model.relock_us"
max = 1
stretch = true

[[spec]]
name = "relock"
figure = "model.relock_us"
max = 2
