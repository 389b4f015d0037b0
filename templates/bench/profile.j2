* run statistics for the cost study, after the bench's own control block
.control
rusage all
{% if transient %}
setplot tran1
wrdata profile_time v({{ node }})
{% endif %}
.endc
