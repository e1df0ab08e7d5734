// a small macro
(* blackbox *)
module sample (
    inout vdd,
    inout vss,
    inout outa,
    input trim0
);
endmodule
