* obringdelay inverter chain, 10 stages of {{ cell }} at fanout 3 behind two shaping stages
{{ header }}
.include {{ netlist }}

.param vsup={{ points[0].supply }} cx=0 tstart={{ start }} tramp={{ ramp }} tsecond={{ points[0].second }}

vdd vdd 0 dc {vsup}
vin in 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vsup} {tsecond} {vsup} {tsecond+tramp} 0)

xs1 0 vdd in ns1 {{ cell }}
xs2 0 vdd ns1 n0 {{ cell }}
{% for stage in range(1, 12) %}
{% if stage == 5 %}x{{ stage }} 0 vdd n{{ stage - 1 }} y{{ stage }} {{ cell }}
{% else %}x{{ stage }} 0 vdd n{{ stage - 1 }} n{{ stage }} {{ cell }}
{% endif %}{% endfor %}
xend 0 vdd n11 n12 {{ cell }}

* stage 5 output pin current, for the charge into its load
vpin5 y5 n5 dc 0

* fanout 3: the next stage and two side loads on every driven node
{% for node in nodes %}
xa{{ node }} 0 vdd {{ node }} a{{ node }} {{ cell }}
xb{{ node }} 0 vdd {{ node }} b{{ node }} {{ cell }}
cx{{ node }} {{ node }} 0 {cx}
{% endfor %}

* reset reads the netlist again and drops options set inside .control, so they are set here
.options reltol={{ reltol }} itl1=100 itl4=10

.control
{% for point in points %}
* point {{ loop.index0 }}: {{ point.supply }} V, {{ point.load }} F added a stage
alterparam vsup={{ point.supply }}
alterparam cx={{ point.load }}
alterparam tsecond={{ point.second }}
reset
tran 0.1p {{ point.stop }} 0 {{ max_step }}
* each edge is timed at the last crossing inside its window, so a glitch is not taken for the edge
meas tran in_rise when v(n0)={{ point.rise_level }} rise=last to={{ point.second }}
meas tran in_fall when v(n0)={{ point.fall_level }} fall=last from={{ point.second }}
meas tran out_rise when v(n10)={{ point.rise_level }} rise=last to={{ point.second }}
meas tran out_fall when v(n10)={{ point.fall_level }} fall=last from={{ point.second }}
meas tran first_fall when v(n1)={{ point.fall_level }} fall=last to={{ point.second }}
meas tran first_rise when v(n1)={{ point.rise_level }} rise=last from={{ point.second }}
meas tran inner_in_fall when v(n5)={{ point.fall_level }} fall=last to={{ point.second }}
meas tran inner_in_rise when v(n5)={{ point.rise_level }} rise=last from={{ point.second }}
meas tran inner_rise when v(n6)={{ point.rise_level }} rise=last to={{ point.second }}
meas tran inner_fall when v(n6)={{ point.fall_level }} fall=last from={{ point.second }}
meas tran end_first when v(n11)={{ point.fall_level }} fall=last to={{ point.second }}
meas tran pair_start_vta when v(n4)={{ point.vtan }} rise=last to={{ point.second }}
meas tran pair_middle_vta when v(n5)={{ point.pmos_on }} fall=last to={{ point.second }}
meas tran pair_end_vta when v(n6)={{ point.vtan }} rise=last to={{ point.second }}
meas tran pair_start_level when v(n4)={{ point.rise_level }} rise=last to={{ point.second }}
meas tran pair_middle_level when v(n5)={{ point.fall_level }} fall=last to={{ point.second }}
meas tran pair_end_level when v(n6)={{ point.rise_level }} rise=last to={{ point.second }}
meas tran charge_fall integ i(vpin5) from={{ start }} to={{ point.second }}
meas tran charge_rise integ i(vpin5) from={{ point.second }} to={{ point.stop }}
let delay_rise = out_rise - in_rise
let delay_fall = out_fall - in_fall
let stage_first = (first_fall - in_rise + first_rise - in_fall) / 2
let first_pull_down = first_fall - in_rise
let stage_inner = (inner_rise - inner_in_fall + inner_fall - inner_in_rise) / 2
let pull_down_vta = pair_middle_vta - pair_start_vta
let pull_up_vta = pair_end_vta - pair_middle_vta
let pull_down_level = pair_middle_level - pair_start_level
let pull_up_level = pair_end_level - pair_middle_level
let load_charge = (charge_rise - charge_fall) / 2
echo result point={{ loop.index0 }} delay_rise=$&delay_rise delay_fall=$&delay_fall stage_first=$&stage_first stage_inner=$&stage_inner
echo result point={{ loop.index0 }} pull_down_vta=$&pull_down_vta pull_up_vta=$&pull_up_vta
echo result point={{ loop.index0 }} pull_down_level=$&pull_down_level pull_up_level=$&pull_up_level
echo result point={{ loop.index0 }} load_charge=$&load_charge settle=$&end_first first_pull_down=$&first_pull_down
{% if waveform %}
* the inner node n5 at each level of the driver waveform, falling in the first window and rising in the second
{% set index = loop.index0 %}
{% for level in waveform %}
meas tran wave_fall_{{ loop.index0 }} when v(n5)={{ (point.supply * (1 - level)) | round(6) }} fall=last to={{ point.second }}
meas tran wave_rise_{{ loop.index0 }} when v(n5)={{ (point.supply * level) | round(6) }} rise=last from={{ point.second }}
echo result point={{ index }} wave_fall_{{ loop.index0 }}=$&wave_fall_{{ loop.index0 }} wave_rise_{{ loop.index0 }}=$&wave_rise_{{ loop.index0 }}
{% endfor %}
{% endif %}
destroy all
{% endfor %}
.endc
.end
