// opened between the last and first stage; xopen stands in for the first stage's pin on the last node
module ring (in, r{{ stages - 1 }});
  input in;
  output r{{ stages - 1 }};
  wire {% for stage in range(stages - 1) %}r{{ stage }}, {% endfor %}opened;
{% if sides %}
  wire {% for stage in range(stages) %}{% for side in sides %}{{ side }}{{ stage }}{% if not (loop.last and stage == stages - 1) %}, {% endif %}{% endfor %}{% endfor %};
{% endif %}

  {{ cell }} x0 (.A(in), .Y(r0));
{% for stage in range(1, stages) %}
  {{ cell }} x{{ stage }} (.A(r{{ stage - 1 }}), .Y(r{{ stage }}));
{% endfor %}
  {{ cell }} xopen (.A(r{{ stages - 1 }}), .Y(opened));

  // fanout {{ fanout }}: {{ loads }} on every node
{% for stage in range(stages) %}
{% for side in sides %}
  {{ cell }} x{{ side }}{{ stage }} (.A(r{{ stage }}), .Y({{ side }}{{ stage }}));
{% endfor %}
{% endfor %}
endmodule
