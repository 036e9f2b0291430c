* obringdelay operating point of the timed path {{ top }} with every node shunted to ground, a start for the
* unshunted operating point of the path deck
{{ header }}
.include {{ netlist }}

vdd vdd 0 dc {{ supply }}
vin {{ input }} 0 dc 0

{% for line in instances %}
{{ line }}
{% endfor %}

.nodeset{% for net, level in levels.items() %} v({{ net }})={{ level }}{% endfor %}

.control
* gmin stepping first: direct Newton lands on a false operating point near 1e18 V for NOR3xp33 at exactly 25 C
option reltol={{ reltol }} itl1=100 itl4=10 noopiter rshunt={{ shunt }}
op
print all
.endc
.end
