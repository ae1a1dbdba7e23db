[[cell]]
kind = "INVx1"
inputs = ["A"]
outputs = [{ pin = "Y", function = "!A" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "XNOR2xp5"
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A ^ B)" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = false

[[left_out]]
cell = "NOR2xp33_ASAP7_75t_SL"
row = "unseen_cap"
measured = "1.16: A rise at 10 ps / 1 fF"
run = "signoff run signoff/ledger-farad.toml --only spec, 2026-12-20 04:48 to 05:01 UTC"
