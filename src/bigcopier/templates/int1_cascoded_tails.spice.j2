{% extends "int1_native_sinks.spice.j2" %}
{% block common_mode_reference %}
* common-mode reference: two narrow replicas of the native memory stack in series on res_sink units, which
* lift the storage bus and the pairs' common sources by their drop, the room that the tail cascodes take
{{ stack("bias_vcm_p", "vcm", "vbp", "vdd", "vdd", cell.ref_p, count.ref_stack_p) }}
{{ stack("bias_vcm_n", "vcm", "vcm", "vcm_mid", "vss", cell.dio_cmn, count.cm_stack) }}
{{ stack("bias_vcm_m", "vcm_mid", "vcm_mid", "vcm_r0", "vss", cell.dio_cmn, count.cm_stack) }}
{{ chain("rbias_vcm", "vcm_r0", "vss", "vcm_r", cell.res_sink, count.cm_res) -}}
{% endblock %}
{% block copiers %}

* tails' gate and cascode gate: a replica of a tail unit at a quarter of its current (ref_n units in series)
* under casc_n units, fed from a cascoded weak vbp branch, with its gate taken above the cascodes and their
* gate above res_sink units. The replica's cascodes run at a lower density than the tails', so its drain sits
* above theirs and the tails carry a little less than the replica's ratio. At the full ratio the conveyor no
* longer covered the bus sinks at 3.5 I, and the storage bus fell out of regulation at ss_hot.
{{ stack("bias_vtc_p", "vtc_s", "vbp", "vdd", "vdd", cell.ref_p, count.ref_stack_p) }}
Xbias_vtc_c vtc vcp vtc_s vdd {{ cell.casc_p }}
{{ chain("rbias_vtc", "vtc", "vbl", "vtc_r", cell.res_sink, count.vtc_res) -}}
{% for index in range(count.replica_cascode) %}
Xbias_vbl_c{{ index }} vbl vtc vbl_low vss {{ cell.casc_n }}
{% endfor %}
{{ stack("bias_vbl_n", "vbl_low", "vbl", "vss", "vss", cell.ref_n, count.replica_stack) }}
{% for ota in (1, 2) %}

* OTA{{ ota }}: pair on the storage of copier {{ ota }} over a cascoded tail, cascoded into the summing nodes
{% for index in range(count.tail) %}
Xtail{{ ota }}_{{ index }} tail{{ ota }}_low vbl vss vss {{ cell.bias_n }}
{% endfor %}
{% for index in range(count.tail_cascode) %}
Xtail_casc{{ ota }}_{{ index }} tail{{ ota }} vtc tail{{ ota }}_low vss {{ cell.casc_n }}
{% endfor %}
{% for side in ("p", "n") %}
{% for index in range(count.pair) %}
Xpair{{ ota }}_{{ side }}{{ index }} d{{ ota }}{{ side }} g{{ ota }}{{ side }} tail{{ ota }} vss {{ cell.mem_n }}
{% endfor %}
{% for index in range(count.ota_cascode) %}
Xcsn{{ ota }}_{{ side }}{{ index }} x{{ side }} vcn d{{ ota }}{{ side }} vss {{ cell.casc_n }}
{% endfor %}
{% endfor %}
{% endfor %}

* OTA3: half of OTA2's units on OTA2's storage over a cascoded tail, into the outputs
{% for index in range(count.ota3_tail) %}
Xtail3_{{ index }} tail3_low vbl vss vss {{ cell.bias_n }}
{% endfor %}
{% for index in range(count.ota3_tail_cascode) %}
Xtail_casc3_{{ index }} tail3 vtc tail3_low vss {{ cell.casc_n }}
{% endfor %}
{% for side in ("p", "n") %}
{% for index in range(count.ota3_pair) %}
Xpair3_{{ side }}{{ index }} d3{{ side }} g2{{ side }} tail3 vss {{ cell.mem_n }}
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
