{% extends "int1_folded_pair.spice.j2" %}
{% block cascode_gate %}
{{ stack("bias_vcp_n", "vcp", "vbn", "vss", "vss", cell.ref_n, count.ref_stack_n) }}
* the PMOS sources sit at a large overdrive, so the cascode gate is two diodes below vdd
Xbias_vcp_p0 vcp vcp vcp_mid vdd {{ cell.dio_cp }}
Xbias_vcp_p1 vcp_mid vcp_mid vdd vdd {{ cell.dio_cp }}
{% endblock %}
{% block common_mode_reference %}
* common-mode reference: two narrow replicas of the native memory stack in series, each a diode at the pair's
* own current density, so that the tails sit one native gate voltage above vss at balance in every corner
{{ stack("bias_vcm_p", "vcm", "vbp", "vdd", "vdd", cell.ref_p, count.ref_stack_p) }}
{{ stack("bias_vcm_n", "vcm", "vcm", "vcm_mid", "vss", cell.dio_cmn, count.cm_stack) }}
{{ stack("bias_vcm_m", "vcm_mid", "vcm_mid", "vss", "vss", cell.dio_cmn, count.cm_stack) }}
{% endblock %}
