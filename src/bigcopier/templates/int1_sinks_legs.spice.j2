{% extends "int1_native_sinks.spice.j2" %}
{% block common_mode_reference %}
* common-mode reference: two narrow replicas of the native memory stack in series on res_leg units, which
* carry a quarter of a memory unit's current, so that the storage bus rises by the legs' drop at balance and
* the tails keep one native gate voltage above vss
{{ stack("bias_vcm_p", "vcm", "vbp", "vdd", "vdd", cell.ref_p, count.ref_stack_p) }}
{{ stack("bias_vcm_n", "vcm", "vcm", "vcm_mid", "vss", cell.dio_cmn, count.cm_stack) }}
{{ stack("bias_vcm_m", "vcm_mid", "vcm_mid", "vcm_r0" if count.cm_res else "vss", "vss", cell.dio_cmn, count.cm_stack) }}
{{ chain("rbias_vcm", "vcm_r0", "vss", "vcm_r", cell.res_leg, count.cm_res) -}}
{% endblock %}
{% block copiers %}
{% for ota in (1, 2) %}

* OTA{{ ota }}: pair on the storage of copier {{ ota }}, each unit on its own res_leg, cascoded into the summing
* nodes
{% for index in range(count.tail) %}
Xtail{{ ota }}_{{ index }} tail{{ ota }} vbn vss vss {{ cell.bias_n }}
{% endfor %}
{% for side in ("p", "n") %}
{% for index in range(count.pair) %}
Xpair{{ ota }}_{{ side }}{{ index }} d{{ ota }}{{ side }} g{{ ota }}{{ side }} s{{ ota }}{{ side }}{{ index }} vss {{ cell.mem_n }}
Xleg{{ ota }}_{{ side }}{{ index }} s{{ ota }}{{ side }}{{ index }} tail{{ ota }} vss {{ cell.res_leg }}
{% endfor %}
{% for index in range(count.ota_cascode) %}
Xcsn{{ ota }}_{{ side }}{{ index }} x{{ side }} vcn d{{ ota }}{{ side }} vss {{ cell.casc_n }}
{% endfor %}
{% endfor %}
{% endfor %}

* OTA3: half of OTA2's units on OTA2's storage, each on a res_leg as OTA2's are, into the outputs
{% for index in range(count.ota3_tail) %}
Xtail3_{{ index }} tail3 vbn vss vss {{ cell.bias_n }}
{% endfor %}
{% for side in ("p", "n") %}
{% for index in range(count.ota3_pair) %}
Xpair3_{{ side }}{{ index }} d3{{ side }} g2{{ side }} s3{{ side }}{{ index }} vss {{ cell.mem_n }}
Xleg3_{{ side }}{{ index }} s3{{ side }}{{ index }} tail3 vss {{ cell.res_leg }}
{% endfor %}
{% for index in range(count.ota3_cascode) %}
Xcsn3_{{ side }}{{ index }} out{{ side }} vcn d3{{ side }} vss {{ cell.casc_n }}
{% endfor %}
{% for index in range(count.ota3_load) %}
Xsrc3_{{ side }}{{ index }} src3_{{ side }} vbp vdd vdd {{ cell.bias_p }}
Xcsp3_{{ side }}{{ index }} out{{ side }} vcp src3_{{ side }} vdd {{ cell.casc_p }}
{% endfor %}
{% endfor %}
{% endblock %}
