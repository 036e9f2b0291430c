* obringdelay threshold capacitance of {{ cell }} pin {{ pin }} with {{ side }}: the charge that the pin draws until
* it crosses the input threshold, behind the driver waveform at the slew {{ slew_label }}, its output on {{ load_label }}
{{ header }}
.include {{ netlist }}

.param vsup={{ supply }} tstart={{ start }} trise={{ rise_ramp }} tfall={{ fall_ramp }} tsecond={{ second }}

vdd vdd 0 dc {vsup}
vp p 0 pwl(0 0 {{ source }})
xdut {{ connections }} {{ cell }}
cload y 0 {{ load }}

.options reltol={{ reltol }} itl1=100 itl4=10

.control
tran 0.1p {{ stop }} 0 {{ max_step }}
* a measure that fails keeps its preset zero, which tells a short window or a pin that never crossed from a
* failed run
let in_first = 0
let in_second = 0
let out_first = 0
let out_second = 0
meas tran in_first when v(p)={{ rise_level }} rise=1
meas tran in_second when v(p)={{ fall_level }} fall=1
meas tran out_first when v(y)={{ output_level }} cross=last to={{ second }}
meas tran out_second when v(y)={{ output_level }} cross=last from={{ second }}
meas tran charge_rise integ i(vp) from={{ start }} to=in_first
meas tran charge_fall integ i(vp) from={{ second }} to=in_second
let rise_capacitance = -charge_rise / {{ rise_level }}
let fall_capacitance = charge_fall / ({{ supply }} - {{ fall_level }})
echo result point=0 rise_capacitance=$&rise_capacitance fall_capacitance=$&fall_capacitance in_first=$&in_first in_second=$&in_second out_first=$&out_first out_second=$&out_second
.endc
.end
