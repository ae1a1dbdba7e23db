[[cell]]
kind = "NAND2xp33"
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A * B)" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "INVx1"
inputs = ["A"]
outputs = [{ pin = "Y", function = "!A" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "BUFx8"
inputs = ["A"]
outputs = [{ pin = "Y", function = "A" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "NAND2xp33"
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A * B)" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = false
