{% extends "int1_sinks_legs.spice.j2" %}
{% block copiers %}
{% for ota in (1, 2) %}

* OTA{{ ota }}: pair on the storage of copier {{ ota }} with its tail split over the two sides and one res_leg
* between the sides' sources, cascoded into the summing nodes
{% for index in range(count.tail) %}
Xtail{{ ota }}_{{ index }} s{{ ota }}{{ "p" if index % 2 == 0 else "n" }} vbn vss vss {{ cell.bias_n }}
{% endfor %}
{% for side in ("p", "n") %}
{% for index in range(count.pair) %}
Xpair{{ ota }}_{{ side }}{{ index }} d{{ ota }}{{ side }} g{{ ota }}{{ side }} s{{ ota }}{{ side }} vss {{ cell.mem_n }}
{% endfor %}
{% for index in range(count.ota_cascode) %}
Xcsn{{ ota }}_{{ side }}{{ index }} x{{ side }} vcn d{{ ota }}{{ side }} vss {{ cell.casc_n }}
{% endfor %}
{% endfor %}
Xsplit{{ ota }} s{{ ota }}p s{{ ota }}n vss {{ cell.res_leg }}
{% endfor %}

* OTA3: half of OTA2's units on OTA2's storage, split tails and two res_leg in series, into the outputs
{% for index in range(count.ota3_tail) %}
Xtail3_{{ index }} s3{{ "p" if index % 2 == 0 else "n" }} vbn vss vss {{ cell.bias_n }}
{% endfor %}
{% for side in ("p", "n") %}
{% for index in range(count.ota3_pair) %}
Xpair3_{{ side }}{{ index }} d3{{ side }} g2{{ side }} s3{{ side }} vss {{ cell.mem_n }}
{% endfor %}
{% for index in range(count.ota3_cascode) %}
Xcsn3_{{ side }}{{ index }} out{{ side }} vcn d3{{ side }} vss {{ cell.casc_n }}
{% endfor %}
{% for index in range(count.ota3_load) %}
Xsrc3_{{ side }}{{ index }} src3_{{ side }} vbp vdd vdd {{ cell.bias_p }}
Xcsp3_{{ side }}{{ index }} out{{ side }} vcp src3_{{ side }} vdd {{ cell.casc_p }}
{% endfor %}
{% endfor %}
Xsplit3_0 s3p s3m vss {{ cell.res_leg }}
Xsplit3_1 s3m s3n vss {{ cell.res_leg }}
{% endblock %}
