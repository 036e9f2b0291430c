// obringdelay path through the cells of {{ library }}, written by obringdelay for one variant: each cell's
// path input follows the previous stage, its other inputs are tied to the levels of one side state, and every
// stage drives the next one and copies of it, so its fanout is all real pins
module path (in, {{ output }});
  input in;
  output {{ output }};
{% if wires %}
  wire {{ wires | join(", ") }};
{% endif %}

{% for instance in instances %}
  {{ instance.cell }} {{ instance.name }} ({% for pin, net in instance.nets %}.{{ pin }}({{ net }}){% if not loop.last %}, {% endif %}{% endfor %});
{% endfor %}
endmodule
