// nutrex: trimmed bias-current reference, a hard macro with no logic inside

(* blackbox *)
module nutrex (
    // supplies
    inout vdd,
    inout vss,

    // 10 uA current outputs, analog
    inout outa,
    inout outb,

    // static trim code, trim5 the most significant bit
    input trim0,
    input trim1,
    input trim2,
    input trim3,
    input trim4,
    input trim5
);
endmodule
