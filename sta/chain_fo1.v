// fanout 1: each node loads only the next stage's pin; the sta bench writes its ngspice deck from this file
module chain_fo1 (in, n{{ stages }});
  input in;
  output n{{ stages }};
  wire {% for stage in range(1, stages) %}n{{ stage }}, {% endfor %}nend;

  {{ cell }} x1 (.A(in), .Y(n1));
{% for stage in range(2, stages + 1) %}
  {{ cell }} x{{ stage }} (.A(n{{ stage - 1 }}), .Y(n{{ stage }}));
{% endfor %}
  {{ cell }} xend (.A(n{{ stages }}), .Y(nend));
endmodule
