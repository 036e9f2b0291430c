// obringdelay ring oscillator of {{ stages }} {{ cell }} stages at fanout 3, opened between its last and first
// stage: the input port drives the first stage, and a copy of the first stage's input pin loads the last node
// in its place, so every node carries the load it has in the closed ring
module ring (in, r{{ stages - 1 }});
  input in;
  output r{{ stages - 1 }};
  wire {% for stage in range(stages - 1) %}r{{ stage }}, {% endfor %}opened;
  wire {% for stage in range(stages) %}a{{ stage }}, b{{ stage }}{% if not loop.last %}, {% endif %}{% endfor %};

  {{ cell }} x0 (.A(in), .Y(r0));
{% for stage in range(1, stages) %}
  {{ cell }} x{{ stage }} (.A(r{{ stage - 1 }}), .Y(r{{ stage }}));
{% endfor %}
  {{ cell }} xopen (.A(r{{ stages - 1 }}), .Y(opened));

  // fanout 3: the next stage and two side loads on every node
{% for stage in range(stages) %}
  {{ cell }} xa{{ stage }} (.A(r{{ stage }}), .Y(a{{ stage }}));
  {{ cell }} xb{{ stage }} (.A(r{{ stage }}), .Y(b{{ stage }}));
{% endfor %}
endmodule
