// abc cannot map with a library whose only logic cell is an inverter, so the inverters are mapped here
module \$_NOT_ (input A, output Y);
  sg13g2_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
