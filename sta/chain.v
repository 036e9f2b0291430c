// the circuit of decks/chain.sp; the sta bench writes its ngspice deck from this file
module chain (in, n10);
  input in;
  output n10;
  wire {% for node in nodes if node != "n10" %}{{ node }}, {% endfor %}n12;
  wire {% for node in nodes %}a{{ node }}, b{{ node }}{% if not loop.last %}, {% endif %}{% endfor %};

  {{ cell }} xs1 (.A(in), .Y(ns1));
  {{ cell }} xs2 (.A(ns1), .Y(n0));
{% for stage in range(1, 12) %}
  {{ cell }} x{{ stage }} (.A(n{{ stage - 1 }}), .Y(n{{ stage }}));
{% endfor %}
  {{ cell }} xend (.A(n11), .Y(n12));

  // fanout 3: the next stage and two side loads on every driven node
{% for node in nodes %}
  {{ cell }} xa{{ node }} (.A({{ node }}), .Y(a{{ node }}));
  {{ cell }} xb{{ node }} (.A({{ node }}), .Y(b{{ node }}));
{% endfor %}
endmodule
