* obringdelay device sweep, one fin of each device type at L = 20 nm
{{ header }}

vdn dn 0 dc 0
vgn gn 0 dc 0
nn dn gn 0 0 {{ nmos }} l=20n nfin=1

* pmos source and bulk at ground, gate and drain driven negative
vdp dp 0 dc 0
vgp gp 0 dc 0
np dp gp 0 0 {{ pmos }} l=20n nfin=1

.control
{% for point in points %}
* point {{ loop.index0 }}: {{ point.supply }} V
alter vdn dc={{ point.supply }}
dc vgn 0 {{ point.supply }} {{ point.supply / steps }}
let idn = -i(vdn)
let idn_fit = idn[{{ steps // 2 }},{{ steps }}]
let idn_sat = idn[{{ steps }}]
let idn_low = idn[{{ steps // 2 }}]
echo result point={{ loop.index0 }} nmos_fit=$&idn_fit nmos_sat=$&idn_sat nmos_low=$&idn_low
alter vdn dc={{ point.supply / 2 }}
alter vgn dc={{ point.supply }}
op
let idn_high = -i(vdn)
echo result point={{ loop.index0 }} nmos_high=$&idn_high
alter vgn dc=0

alter vdp dc={{ -point.supply }}
dc vgp 0 {{ -point.supply }} {{ -point.supply / steps }}
let idp = i(vdp)
let idp_fit = idp[{{ steps // 2 }},{{ steps }}]
let idp_sat = idp[{{ steps }}]
let idp_low = idp[{{ steps // 2 }}]
echo result point={{ loop.index0 }} pmos_fit=$&idp_fit pmos_sat=$&idp_sat pmos_low=$&idp_low
alter vdp dc={{ -point.supply / 2 }}
alter vgp dc={{ -point.supply }}
op
let idp_high = i(vdp)
echo result point={{ loop.index0 }} pmos_high=$&idp_high
alter vgp dc=0
destroy all
{% endfor %}
.endc
.end
