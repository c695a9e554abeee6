* gm/ID sweep of {{ device }} at {{ pair }} ({{ process }}, {{ temperature }} C, W = {{ width }} um)
.lib {{ library }} {{ section }}
.temp {{ temperature }}
.option nomod

vgs gate 0 0
vds drain 0 0
vsb bulk 0 0
{% for instance in instances %}
{{ instance.ammeter }} drain {{ instance.drain }} 0
{% for line in instance.lines %}
{{ line }}
{% endfor %}
{% endfor %}

.control
set num_threads=1
set filetype=binary
save v(gate) v(drain) v(bulk)
{% for instance in instances %}
save i({{ instance.ammeter }}) {{ instance.saves | join(' ') }}
{% endfor %}
{% for point in bulk_points %}

* VSB = {{ point.vsb }} V
alter vsb dc = {{ point.bulk }}
dc vgs {{ gate_start }} {{ gate_stop }} {{ gate_step }} vds 0 {{ drain_stop }} {{ drain_step }}
write {{ point.raw }}
{% endfor %}
.endc
.end
