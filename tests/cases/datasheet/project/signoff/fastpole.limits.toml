kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vref = 0.6}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vref = 0.66}

[[spec]]
name = "gain_1k"
figure = "gain.gain_1k"
min = -10.3
max = -9.7
unit = "V/V"
about = "Gain at 1 kHz"

[[spec]]
name = "pole_ratio_slow"
figure = "pole_slow.ratio"
min = 1.6e-3
max = 2.4e-3
about = "fL/fck at 50 kHz"

[[spec]]
name = "pole_ratio_fast"
figure = "pole_fast.ratio"
min = 1.6e-3
max = 2.4e-3
about = "fL/fck at 5 MHz"

[[spec]]
name = "recovery_fast"
figure = "recovery_fast.error_mv"
max = 40
unit = "mV"
about = "Error 100 us after a 5 us pulse"

[[spec]]
name = "recovery_protocol"
figure = "model.recovery_us"
max = 450
unit = "us"
about = "Protocol recovery on the model"

[[spec]]
name = "protocol_typical"
figure = "protocol.recovery_us"
max = 450
unit = "us"
corners = ["tt"]
reason = "test case at the typical corner"
about = "Protocol recovery on transistors"

[[spec]]
name = "noise_in"
figure = "noise.vin_rms_uv"
max = 15
unit = "uV"
about = "Input noise"

[[spec]]
name = "psrr_1k"
figure = "psrr.psrr_1k_db"
min = 40
unit = "dB"
about = "Supply rejection at 1 kHz"

[[spec]]
name = "psrr_1k_mismatch"
figure = "psrr.psrr_1k_db"
min = 40
unit = "dB"
samples = 2
about = "Supply rejection at 1 kHz under mismatch"

[[spec]]
name = "seq_failures"
figure = "seq_bench.failures"
max = 0
corners = ["tt"]
reason = "test case for an RTL bench"
about = "Sequencer bench mismatches"

[[spec]]
name = "psrr_1m"
figure = "psrr_hf.psrr_1m_db"
min = 30
unit = "dB"
stretch = true
about = "Supply rejection at 1 MHz"
