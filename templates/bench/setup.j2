{% for line in models %}
{{ line }}
{% endfor %}
.include {{ cell_include }}
