* Stack sweep of {{ device }} at {{ pair }} ({{ process }}, {{ temperature }} C, fingers of W = {{ width }} um, L = {{ finger_length }} um)
.lib {{ library }} {{ section }}
.temp {{ temperature }}
.option nomod

vgs gate 0 0
vds drain 0 0
vsb bulk 0 0

* Every stack is placed once per copy. A copy other than the base sees the gate, the drain or the bulk moved
* by {{ step }} V through its series sources, so the terminal currents of the up and down copies give the
* stack's own gm, gds and gmb by central difference at every point of the one sweep.
{% for copy in copies %}

* copy {{ copy.name }}
vgate{{ copy.suffix }} gate{{ copy.suffix }} gate {{ copy.gate }}
vdrain{{ copy.suffix }} drain{{ copy.suffix }} drain {{ copy.drain }}
vbulk{{ copy.suffix }} bulk{{ copy.suffix }} bulk {{ copy.bulk }}
{% for stack in copy.stacks %}
{{ stack.ammeter }} drain{{ copy.suffix }} {{ stack.drain }} 0
{% for line in stack.lines %}
{{ line }}
{% endfor %}
{% endfor %}
{% endfor %}

.control
set num_threads=1
set filetype=binary
save v(gate) v(drain) v(bulk)
{% for line in saves %}
save {{ line }}
{% endfor %}
{% for point in bulk_points %}

* VSB = {{ point.vsb }} V
alter vsb dc = {{ point.bulk }}
dc vgs {{ gate_start }} {{ gate_stop }} {{ gate_step }} vds 0 {{ drain_stop }} {{ drain_step }}
write {{ point.raw }}
{% endfor %}
.endc
.end
