// opened between the last and first stage; xopen stands in for the first stage's pin on the last node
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
