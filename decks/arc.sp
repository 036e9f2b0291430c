* obringdelay arc of {{ cell }} input {{ pin }} with {{ side }}, one rising and one falling input edge a point
{{ header }}
.include {{ netlist }}

.param vsup={{ supply }} cl=0 tstart={{ start }} trise=10p tfall=10p tsecond=100p

vdd vdd 0 dc {vsup}
vin a 0 pwl(0 0 {{ source }})
xdut {{ connections }} {{ cell }}
cload y 0 {cl}

* reset reads the netlist again and drops options set inside .control, so they are set here
.options reltol={{ reltol }} itl1=100 itl4=10

.control
{% for point in points %}
* point {{ loop.index0 }}: slew {{ point.slew_label }}, load {{ point.load_label }}
alterparam cl={{ point.load }}
alterparam trise={{ point.rise_ramp }}
alterparam tfall={{ point.fall_ramp }}
alterparam tsecond={{ point.second }}
reset
tran 0.1p {{ point.stop }} 0 {{ point.max_step }}
* a measure that fails keeps its preset zero, which tells a short window from a failed run
let in_first = 0
let in_second = 0
let out_first = 0
let out_first_again = 0
let lower_first = 0
let lower_first_again = 0
let upper_first = 0
let upper_first_again = 0
let out_second = 0
let out_second_again = 0
let lower_second = 0
let lower_second_again = 0
let upper_second = 0
let upper_second_again = 0
meas tran in_first when v(a)={{ levels.input_rise }} rise=1
meas tran in_second when v(a)={{ levels.input_fall }} fall=1
* an edge is timed at its final transition, the last crossing of each threshold in its window, so a glitch
* that dips past a threshold and recovers is not taken for the edge; a second crossing marks the glitch
meas tran out_first when v(y)={{ levels.first.output }} {{ levels.first.direction }}=last to={{ point.second }}
meas tran lower_first when v(y)={{ levels.first.lower }} {{ levels.first.direction }}=last to={{ point.second }}
meas tran upper_first when v(y)={{ levels.first.upper }} {{ levels.first.direction }}=last to={{ point.second }}
meas tran out_first_again when v(y)={{ levels.first.output }} cross=2 to={{ point.second }}
meas tran lower_first_again when v(y)={{ levels.first.lower }} cross=2 to={{ point.second }}
meas tran upper_first_again when v(y)={{ levels.first.upper }} cross=2 to={{ point.second }}
meas tran out_second when v(y)={{ levels.second.output }} {{ levels.second.direction }}=last from={{ point.second }}
meas tran lower_second when v(y)={{ levels.second.lower }} {{ levels.second.direction }}=last from={{ point.second }}
meas tran upper_second when v(y)={{ levels.second.upper }} {{ levels.second.direction }}=last from={{ point.second }}
meas tran out_second_again when v(y)={{ levels.second.output }} cross=2 from={{ point.second }}
meas tran lower_second_again when v(y)={{ levels.second.lower }} cross=2 from={{ point.second }}
meas tran upper_second_again when v(y)={{ levels.second.upper }} cross=2 from={{ point.second }}
echo result point={{ loop.index0 }} in_first=$&in_first out_first=$&out_first lower_first=$&lower_first upper_first=$&upper_first in_second=$&in_second out_second=$&out_second lower_second=$&lower_second upper_second=$&upper_second
* time steps taken, all and those of the first edge's window
let steps_all = length(time)
let steps_first = mean(time lt {{ point.second }}) * steps_all
echo result point={{ loop.index0 }} steps_all=$&steps_all steps_first=$&steps_first
echo result point={{ loop.index0 }} out_first_again=$&out_first_again lower_first_again=$&lower_first_again upper_first_again=$&upper_first_again out_second_again=$&out_second_again lower_second_again=$&lower_second_again upper_second_again=$&upper_second_again
destroy all
{% endfor %}
.endc
.end
