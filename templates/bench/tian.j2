{% macro probe(method="tian") -%}
{% if method == "inductor" %}
* The loop is broken at INN by 1 GH, which holds INN at OUT's DC level, and driven through 1 MF. This is the
* cost study's second method, which ignores the loading of OUT by INN.
lbreak out inn 1g
cinject inject inn 1e6
vprobe inject 0 dc 0 ac 1
iprobe 0 out dc 0 ac 0
{% else %}
* Tian probe, a 0 V source from OUT to INN with current injection at OUT
vprobe out inn dc 0 ac 1
iprobe 0 out dc 0 ac 0
{%- endif %}
{%- endmacro %}

{% macro loop_gain(sweep, method="tian") -%}
{% if method == "inductor" %}
{{ sweep }}
let loop = -v(out)/v(inn)
{% else %}
* voltage injection
{{ sweep }}
let v_voltage = v(out)
let i_voltage = i(vprobe)
set voltage_plot = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
{{ sweep }}
let v_current = v(out)
let i_current = i(vprobe)
let v_voltage = {$voltage_plot}.v_voltage
let i_voltage = {$voltage_plot}.i_voltage

* Tian's formula, positive and real at DC for negative feedback
let loop = -1/(1 - 1/(2*(i_voltage*v_current - v_voltage*i_current) + v_voltage + i_current))
{% endif %}
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
{%- endmacro %}
