// Trim search at the d_cosim boundary
`timescale 1ns / 1ns

module nanrail_trim_sar_cosim #(
    parameter int SETTLE_CYCLES = 100
) (
    input  logic [3:0] inputs,
    output logic [7:0] outputs
);

    // Keep one vector each way
    // The first d_cosim port of a vector is its MSB: inputs are
    // [clock reset start cmp] and outputs [trim5 .. trim0 tm done].
    nanrail_trim_sar #(
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) sar (
        .clock(inputs[3]),
        .reset(inputs[2]),
        .start(inputs[1]),
        .cmp  (inputs[0]),
        .trim (outputs[7:2]),
        .tm   (outputs[1]),
        .done (outputs[0])
    );

endmodule
