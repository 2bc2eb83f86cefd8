/* hand-written gate netlist of wwb_ctrl's ports, for the converter's tests */

module wwb_ctrl (clk, en, ref_ok, trim, pump_req, boost, code, deepen, ready);
  input clk;
  input en;
  input ref_ok;
  input [4:0] trim;
  input pump_req;
  input boost;
  output [4:0] code;
  output deepen;
  output ready;
  wire \hold_n ;
  wire tie;
  wire [1:0] sync;
  wire n2;

  // release
  sky130_fd_sc_hd__and2_1 hold (.A(en), .B(ref_ok), .X(\hold_n ));
  sky130_fd_sc_hd__conb_1 tie_cell (.HI(tie), .LO());
  sky130_fd_sc_hd__dfrtp_1 \sync_reg[0] (.CLK(clk), .D(tie), .RESET_B(\hold_n ), .Q(sync[0]));
  sky130_fd_sc_hd__dfrbp_1 ready_reg (.CLK(clk),
    .D(pump_req), .RESET_B(sync[0]), .Q(ready), .Q_N());

  // outputs
  sky130_fd_sc_hd__nor2_1 deep (.A(boost), .B(trim[4]), .Y(deepen));
  sky130_fd_sc_hd__buf_1 b4 (.A(trim[4]), .X(code[4]));
  sky130_fd_sc_hd__buf_1 \code_buf[3] (.A(trim[3]), .X(code[3]));
  sky130_fd_sc_hd__inv_1 inv2 (.A(trim[2]), .Y(n2));
  sky130_fd_sc_hd__inv_1 inv1 (.A(trim[1]), .Y(code[1]));
  sky130_fd_sc_hd__inv_1 inv0 (.A(trim[0]), .Y(code[0]));
  assign code[2] = n2;

  // physical cells
  sky130_fd_sc_hd__fill_1 FILLER_0 ();
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__decap_3 DECAP_2 ();
endmodule
