* obringdelay logical effort of {{ cell }} input {{ pin }} with {{ side }}, behind {{ copies }} copies
{{ header }}
.include {{ netlist }}

.param vsup={{ supply }} cx=0 cl=0 tstart={{ start }} tramp={{ ramp }} tsecond={{ points[0].second }}

vdd vdd 0 dc {vsup}
vin e0 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vsup} {tsecond} {vsup} {tsecond+tramp} 0)

* every stage drives the next copy's pin and (h - 1) Cin beside it; the last copy only loads the cell under test
{% for stage in stages %}
x{{ stage.name }} {{ stage.connections }} {{ cell }}
c{{ stage.name }} {{ stage.output }} 0 {{ "{" }}{{ stage.load }}{{ "}" }}
{% endfor %}

* reset reads the netlist again and drops options set inside .control, so they are set here
.options reltol={{ reltol }} itl1=100 itl4=10

.control
{% for point in points %}
* point {{ loop.index0 }}: h = {{ point.fanout }}
alterparam cx={{ point.side_load }}
alterparam cl={{ point.end_load }}
alterparam tsecond={{ point.second }}
reset
tran 0.1p {{ point.stop }} 0 {{ max_step }}
* a measure that fails keeps its preset zero, which tells a short window from a failed run
let in_first = 0
let in_second = 0
let out_first = 0
let out_second = 0
let end_first = 0
let end_second = 0
* each edge is timed at the last crossing inside its window, so a glitch is not taken for the edge
meas tran in_first when v({{ input_node }})={{ point.level }} cross=last to={{ point.second }}
meas tran in_second when v({{ input_node }})={{ point.level }} cross=last from={{ point.second }}
meas tran out_first when v({{ output_node }})={{ point.level }} cross=last to={{ point.second }}
meas tran out_second when v({{ output_node }})={{ point.level }} cross=last from={{ point.second }}
meas tran end_first when v({{ end_node }})={{ point.level }} cross=last to={{ point.second }}
meas tran end_second when v({{ end_node }})={{ point.level }} cross=last from={{ point.second }}
echo result point={{ loop.index0 }} in_first=$&in_first in_second=$&in_second out_first=$&out_first out_second=$&out_second end_first=$&end_first end_second=$&end_second
destroy all
{% endfor %}
.endc
.end
