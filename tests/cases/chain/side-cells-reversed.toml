# made-up cells.toml for the side-state chains' tests: as side-cells.toml, each pin list reversed

[[cell]]
kind = "INVx1"
inputs = ["A"]
outputs = [{ pin = "Y", function = "!A" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "NAND2xp33"
inputs = ["B", "A"]
outputs = [{ pin = "Y", function = "!(A * B)" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "XNOR2xp5"
inputs = ["B", "A"]
outputs = [{ pin = "Y", function = "!(A ^ B)" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "AOI221xp5"
inputs = ["C", "B2", "B1", "A2", "A1"]
outputs = [{ pin = "Y", function = "!((A1 * A2) + (B1 * B2) + C)" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "MAJIxp5"
inputs = ["C", "B", "A"]
outputs = [{ pin = "Y", function = "!((A * B) + (B * C) + (A * C))" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "FAx1"
inputs = ["CI", "B", "A"]
outputs = [{ pin = "CON", function = "!((A * B) + (B * CI) + (A * CI))" }, { pin = "SN", function = "!(A ^ B ^ CI)" }]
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
