* Drain noise sweep of {{ device }} at {{ pair }} ({{ process }}, {{ temperature }} C, W = {{ width }} um)
.lib {{ library }} {{ section }}
.temp {{ temperature }}
.option nomod

* Every terminal sits on an ideal source, so each instance's drain noise current flows through its own
* zero-volt ammeter alone. The ammeters drive 1 ohm CCVSs in series to make v(out), which is noiseless and has
* unit gain from every drain, and ngspice's per-instance summary splits it by length. A drain fed through an
* inductor and read across a resistor would add the resistor's own noise to the reading.
vgs gate 0 0 ac 1
vds drain 0 0
vsb bulk 0 0
{% for instance in instances %}
{{ instance.ammeter }} drain {{ instance.drain }} 0
{% for line in instance.lines %}
{{ line }}
{% endfor %}
{{ instance.sense }} {{ instance.upper }} {{ instance.lower }} {{ instance.ammeter }} 1
{% endfor %}

.control
set num_threads=1
set filetype=binary
let bulk = 0
foreach point_vsb {{ bulk_values }}
alter vsb dc = $point_vsb
let drain = 0
foreach point_vds {{ drain_values }}
alter vds dc = $point_vds
let gate = 0
foreach point_vgs {{ gate_values }}
alter vgs dc = $point_vgs
noise v(out) vgs dec 1 {{ check_frequency }} {{ frequency }} 1
setplot noise1
write noise-{$&bulk}-{$&drain}-{$&gate}.raw
* drop every plot, since kept plots slow each further analysis (592 analyses took 40 s with them, 5 s without)
destroy all
let gate = gate + 1
end
let drain = drain + 1
end
let bulk = bulk + 1
end
.endc
.end
