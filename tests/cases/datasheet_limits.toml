# limit rows for tests/test_datasheet_table.py
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = -5
max = 20
unit = "dB"
about = "gain at 1 MHz"

[[spec]]
name = "spread"
figure = "wake.spread_mv"
max = 6
unit = "mV"
samples = 2
about = "spread over samples"

[[spec]]
name = "margin"
figure = "stability.margin_deg"
min = 45
unit = "deg"
stretch = true
about = "phase margin"
