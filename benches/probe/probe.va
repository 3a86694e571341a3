// Voltage probe for finding a runaway Newton iterate. It carries no current
// and prints its node at every evaluation after tstart, including the
// iterates of a step that fails. Compile with openvaf and load with osdi.
`include "disciplines.vams"

module probe(p);
  inout p;
  electrical p;
  (*type="instance"*) parameter integer id = 0;
  parameter real tstart = 1.0;

  analog begin
    if ($abstime > tstart)
      $debug("probe %d v=%g t=%g", id, V(p), $abstime);
    I(p) <+ 0.0;
  end
endmodule
