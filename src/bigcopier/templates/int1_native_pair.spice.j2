{% extends "int1_folded_pair.spice.j2" %}
{% block common_mode_reference %}
* common-mode reference: two native diodes in series at the pair's own density, so that the tails sit one
* native gate voltage above vss at balance in every corner
Xbias_vcm_p vcm vbp vdd vdd {{ cell.ref_p }}
{{ stack("bias_vcm_n", "vcm", "vcm", "vcm_mid", "vss", cell.dio_cmn, count.cm_stack) }}
{{ stack("bias_vcm_m", "vcm_mid", "vcm_mid", "vss", "vss", cell.dio_cmn, count.cm_stack) }}
{% endblock %}
