# made-up cells.toml for the test of conditional arcs (when.lib): CONDx1 is no kit cell

[[cell]]
kind = "INVx1"
inputs = ["A"]
outputs = [{ pin = "Y", function = "!A" }]
load_max_ff = 2.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true

[[cell]]
kind = "CONDx1"
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A ^ B)" }]
load_max_ff = 2.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true
