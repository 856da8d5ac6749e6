// Two D latches for the Yosys mapping test (tests/test_yosys_map.py): `proc` infers one
// $_DLATCH_P_ (transparent while g is high) and one $_DLATCH_N_ (transparent while gn is low),
// which `dfflibmap -liberty` must map to ob_dlxtp_1 and ob_dlxtn_1.
module latches (
  input d,
  input g,
  input gn,
  output reg qp,
  output reg qn
);
  always @*
    if (g) qp = d;
  always @*
    if (!gn) qn = d;
endmodule
