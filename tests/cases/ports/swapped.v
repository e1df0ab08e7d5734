// a small macro
(* blackbox *)
module sample (
    inout vdd,
    inout outa,
    inout vss,
    input trim0
);
endmodule
