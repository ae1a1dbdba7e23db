* INVx1_ASAP7_75t_R into pin A of NAND2xp33_ASAP7_75t_R with B at VDD, pin A {pin_edge}
.include {model}
.include {netlist}
.temp {temperature}

vsupply vdd 0 {vdd}
vin in 0 pwl(0 {v_start} {t_start} {v_start} {t_end} {v_end})
xdriver 0 vdd in a INVx1_ASAP7_75t_R
xcell 0 vdd a vdd y NAND2xp33_ASAP7_75t_R
cy y 0 {load}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran delay trig v(in) val={v_mid} {in_edge}=1 targ v(a) val={v_mid} {pin_edge}=1
.endc
.end
