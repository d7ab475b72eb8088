# Settled-edge cases

# Outputs that rise through a series PMOS stack. The unconditioned tables of AOI22_2 take its slowest
# side state, so its unconditioned row holds one B input high.
[[edge]]
name = "NOR3_2_A_rise_delay_slow"
cell = "NOR3_2"
pin = "A"
edge = "rise"
figure = "delay"
corner = "slow_1p08V_125C"
slew_ns = 0.02
load_ff = 1
state = { B = 0, C = 0 }

[[edge]]
name = "NOR3_2_A_rise_delay_typ"
cell = "NOR3_2"
pin = "A"
edge = "rise"
figure = "delay"
corner = "typ_1p20V_25C"
slew_ns = 0.17
load_ff = 1
state = { B = 0, C = 0 }

[[edge]]
name = "NOR3_2_A_rise_delay_slow_centre"
cell = "NOR3_2"
pin = "A"
edge = "rise"
figure = "delay"
corner = "slow_1p08V_125C"
slew_ns = 0.17
load_ff = 11.0
state = { B = 0, C = 0 }

[[edge]]
name = "AOI21_4_A1_rise_delay_slow"
cell = "AOI21_4"
pin = "A1"
edge = "rise"
figure = "delay"
corner = "slow_1p08V_125C"
slew_ns = 0.17
load_ff = 1
state = { A2 = 1, B1 = 0 }

[[edge]]
name = "AOI22_2_A1_rise_delay_slow"
cell = "AOI22_2"
pin = "A1"
edge = "rise"
figure = "delay"
corner = "slow_1p08V_125C"
slew_ns = 0.02
load_ff = 1
state = { A2 = 1, B1 = 1, B2 = 0 }

[[edge]]
name = "AOI21_4_A1_rise_transition_typ"
cell = "AOI21_4"
pin = "A1"
edge = "rise"
figure = "transition"
corner = "typ_1p20V_25C"
slew_ns = 0.17
load_ff = 1
state = { A2 = 1, B1 = 0 }

[[edge]]
name = "NOR3_2_A_rise_transition_slow"
cell = "NOR3_2"
pin = "A"
edge = "rise"
figure = "transition"
corner = "slow_1p08V_125C"
slew_ns = 0.73
load_ff = 2.22
state = { B = 0, C = 0 }

# Compared with the timing group of its own side state
[[edge]]
name = "AOI22_2_A1_rise_transition_typ_when"
cell = "AOI22_2"
pin = "A1"
edge = "rise"
figure = "transition"
corner = "typ_1p20V_25C"
slew_ns = 0.17
load_ff = 1
state = { A2 = 1, B1 = 0, B2 = 0 }
when = true

# OAI21_4 rising through its A1 and A2 pair, and INV_8 falling
[[edge]]
name = "OAI21_4_A1_rise_delay_typ"
cell = "OAI21_4"
pin = "A1"
edge = "rise"
figure = "delay"
corner = "typ_1p20V_25C"
slew_ns = 0.17
load_ff = 1
state = { A2 = 0, B1 = 1 }

[[edge]]
name = "INV_8_A_fall_delay_typ"
cell = "INV_8"
pin = "A"
edge = "fall"
figure = "delay"
corner = "typ_1p20V_25C"
slew_ns = 0.17
load_ff = 21.9
state = {}

# Rise plus fall internal energy of a stack output, from one long fixed-step run an edge. The
# decay of NOR3_2's inner nodes ends within 300 ns at slow.
[[edge]]
name = "NOR3_2_A_energy_slow"
cell = "NOR3_2"
pin = "A"
figure = "energy"
corner = "slow_1p08V_125C"
slew_ns = 0.17
load_ff = 1
state = { B = 0, C = 0 }
