* obringdelay ring oscillator, {{ stages }} stages of {{ cell }} at fanout {{ fanout }}
{{ header }}
.include {{ netlist }}

.param vsup={{ points[0].supply }} cx=0

vdd vdd 0 dc {vsup}

{% for stage in range(stages) %}
x{{ stage }} 0 vdd r{{ (stage - 1) % stages }} r{{ stage }} {{ cell }}
{% endfor %}

* fanout {{ fanout }}: {{ loads }} on every node
{% for stage in range(stages) %}
{% for side in sides %}x{{ side }}{{ stage }} 0 vdd r{{ stage }} {{ side }}{{ stage }} {{ cell }}
{% endfor %}cx{{ stage }} r{{ stage }} 0 {cx}
{% endfor %}

* alternate nodes start at the rails, so the one pair of equal neighbours starts the ring
.ic{% for stage in range(stages) %} v(r{{ stage }})={% if stage % 2 %}{vsup}{% else %}0{% endif %}{% endfor %}

.save v(r0)

* reset reads the netlist again and drops options set inside .control, so they are set here
.options reltol={{ reltol }} itl1=100 itl4=10

.control
{% for point in points %}
* point {{ loop.index0 }}: {{ point.supply }} V, {{ point.load }} F added a stage
alterparam vsup={{ point.supply }}
alterparam cx={{ point.load }}
reset
tran 0.1p {{ point.stop }} 0 {{ max_step }}
* a measure that fails keeps its preset zero, which tells a short window from a failed run
let period_start = 0
let period_end = 0
meas tran period_start when v(r0)={{ point.level }} rise={{ first_rise }}
meas tran period_end when v(r0)={{ point.level }} rise={{ last_rise }}
echo result point={{ loop.index0 }} period_start=$&period_start period_end=$&period_end
destroy all
{% endfor %}
.endc
.end
