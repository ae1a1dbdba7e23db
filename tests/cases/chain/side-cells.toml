# made-up cells.toml for the side-state chains' tests: the project's kinds and FAx1, each pin
# list in the order of cells.toml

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
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A * B)" }]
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
built = true

[[cell]]
kind = "AOI221xp5"
inputs = ["A1", "A2", "B1", "B2", "C"]
outputs = [{ pin = "Y", function = "!((A1 * A2) + (B1 * B2) + C)" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "MAJIxp5"
inputs = ["A", "B", "C"]
outputs = [{ pin = "Y", function = "!((A * B) + (B * C) + (A * C))" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "FAx1"
inputs = ["A", "B", "CI"]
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
