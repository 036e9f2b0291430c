* obringdelay pin capacitance of {{ cell }}, one instance a pin and side state
{{ header }}
.include {{ netlist }}

vdd vdd 0 dc {{ supply }}

{% for state in states %}
* point {{ loop.index0 }}: pin {{ state.pin }} with {{ state.label }}
vp{{ loop.index0 }} p{{ loop.index0 }} 0 pwl(0 0 {{ start }} 0 {{ start + ramp }} {{ supply }} {{ second }} {{ supply }} {{ second + ramp }} 0)
x{{ loop.index0 }} {{ state.connections }} {{ cell }}
{% endfor %}

.control
* gmin stepping first: direct Newton lands on a false operating point near 1e18 V for NOR3xp33 at exactly 25 C
option reltol={{ reltol }} itl1=100 itl4=10 noopiter
tran 0.1p {{ stop }} 0 {{ max_step }}
{% for state in states %}
* a measure that fails keeps its preset zero, which tells a short window from a failed run
let out_first = 0
let out_second = 0
meas tran out_first when v(y{{ loop.index0 }})={{ level }} cross=last to={{ second }}
meas tran out_second when v(y{{ loop.index0 }})={{ level }} cross=last from={{ second }}
meas tran charge_rise integ i(vp{{ loop.index0 }}) from=0 to={{ second }}
meas tran charge_fall integ i(vp{{ loop.index0 }}) from={{ second }} to={{ stop }}
let rise_capacitance = -charge_rise / {{ supply }}
let fall_capacitance = charge_fall / {{ supply }}
echo result point={{ loop.index0 }} rise_capacitance=$&rise_capacitance fall_capacitance=$&fall_capacitance out_first=$&out_first out_second=$&out_second
{% endfor %}
.endc
.end
