// Hand-written gate netlist in the form that Yosys writes, for tests/test_gates.py.
module tiny(clk, rst_n, a, b, y, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output [1:0] q;
  wire [1:0] q;
  wire _01_;
  wire _02_;
  wire _03_;
  wire \r[0] ;
  wire \r[1] ;
  sg13g2_nand2_1 _10_ (
    .A(a),
    .B(\r[1] ),
    .Y(_01_)
  );
  sg13g2_dfrbpq_1 _11_ (
    .CLK(clk),
    .D(_01_),
    .Q(\r[0] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _12_ (
    .CLK(clk),
    .D(_03_),
    .Q(\r[1] ),
    .RESET_B(_02_)
  );
  sg13g2_tiehi _13_ (
    .L_HI(_02_)
  );
  sg13g2_inv_1 _14_ (
    .A(b),
    .Y(y)
  );
  sg13g2_and2_1 _15_ (
    .A(\r[1] ),
    .B(1'b1),
    .X(q[1])
  );
  assign _03_ = \r[0] ;
  assign q[0] = 1'b0;
endmodule
