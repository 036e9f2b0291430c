* obringdelay timed path {{ top }}: the netlist that OpenSTA times, behind a rising and then a falling input edge
{{ header }}
.include {{ netlist }}

.param vsup={{ supply }} tstart={{ start }} trise={{ rise_ramp }} tfall={{ fall_ramp }} tsecond={{ second }}

vdd vdd 0 dc {vsup}
vin {{ input }} 0 pwl(0 0 {{ source }})

{% for line in instances %}
{{ line }}
{% endfor %}

* every node at the operating point found with a shunt on every node, so that Newton starts beside the solution;
* from zero, or through gmin stepping, it fails on some of these netlists (XNOR2xp5 with B low at ff)
{% for group in nodesets %}
.nodeset{% for net, level in group %} v({{ net }})={{ level }}{% endfor %}

{% endfor %}

.control
* Newton alone, from the nodeset: gmin and source stepping start far from it
option reltol={{ reltol }} itl1=100 itl4=10 gminsteps=0 srcsteps=0
tran 0.1p {{ stop }} 0 {{ max_step }}
* each node is timed at its last crossing inside each edge's window, so a glitch is not taken for the edge;
* a measure that fails keeps its preset zero
{% for node in nodes %}
* the node's level before the input moves, which must be its logic level
meas tran {{ node.name }}_start find v({{ node.net }}) at=0
let {{ node.name }}_first = 0
let {{ node.name }}_second = 0
meas tran {{ node.name }}_first when v({{ node.net }})={{ node.first_level }} {{ node.first }}=last to={{ second }}
meas tran {{ node.name }}_second when v({{ node.net }})={{ node.second_level }} {{ node.second }}=last from={{ second }}
echo result point=0 {{ node.name }}_start=$&{{ node.name }}_start {{ node.name }}_first=$&{{ node.name }}_first {{ node.name }}_second=$&{{ node.name }}_second
{% endfor %}
.endc
.end
