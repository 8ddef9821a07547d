// One instance of each sample cell, every pin a port
module eccap_cells (inv_a, inv_y, nand2_a, nand2_b, nand2_y, nand3_a, nand3_b, nand3_c, nand3_y);
  input inv_a, nand2_a, nand2_b, nand3_a, nand3_b, nand3_c;
  output inv_y, nand2_y, nand3_y;

  sky130_fd_sc_hd__clkinv_4 inv (.A(inv_a), .Y(inv_y));
  sky130_fd_sc_hd__nand2_1 nand2 (.A(nand2_a), .B(nand2_b), .Y(nand2_y));
  sky130_fd_sc_hd__nand3_1 nand3 (.A(nand3_a), .B(nand3_b), .C(nand3_c), .Y(nand3_y));
endmodule
