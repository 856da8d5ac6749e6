// Yosys techmap: the generic inverter onto our only logic cell.  Used instead of abc -liberty,
// which cannot map with a one-cell library (ABC: "Library with only 1 cell classes cannot be used").
module \$_NOT_ (input A, output Y);
  ob_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
