// written by obringdelay from the cells of {{ library }}
module {{ top }} (in, {{ output }});
  input in;
  output {{ output }};
{% if wires %}
  wire {{ wires | join(", ") }};
{% endif %}

{% for instance in instances %}
  {{ instance.cell }} {{ instance.name }} ({% for pin, net in instance.nets %}.{{ pin }}({{ net }}){% if not loop.last %}, {% endif %}{% endfor %});
{% endfor %}
endmodule
