// Small gate-level netlist

module small (clk, d, q, flag);
  input clk;
  input [1:0] d;
  output [1:0] q;
  output flag;
  wire clk;
  wire [1:0] d;
  wire [1:0] q;
  wire flag;
  (* src = "small.sv:12.3-12.40" *)
  wire \mid[0] ;
  wire tie_low;

  sky130_fd_sc_hd__nand2_1 \gate$a  (
    .A(d[1]),
    .B(1'b1),
    .Y(\mid[0] )
  );
  sky130_fd_sc_hd__dfrtp_1 \store[0]$_DFF_PN0_  (.CLK(clk), .D(\mid[0] ), .RESET_B(d[0]), .Q(q[0]));
  /* LO only, so HI is left out */
  sky130_fd_sc_hd__conb_1 tie (
    .LO(tie_low)
  );
  assign q[1] = tie_low;
  assign flag = 1'b0;
endmodule
