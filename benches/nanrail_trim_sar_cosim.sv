// Trim search at the d_cosim boundary
`timescale 1ns / 1ns

module nanrail_trim_sar_cosim #(
    parameter int SETTLE_CYCLES = 11
) (
    input  logic [5:0]  inputs,
    output logic [17:0] outputs
);

    // Keep one vector each way
    // The first d_cosim port of a vector is its MSB: inputs are
    // [clock reset start point1 point0 cmp] and outputs
    // [trim5 .. trim0 trim_high4 .. trim_high0 trim_low4 .. trim_low0 tm done].
    nanrail_trim_sar #(
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) sar (
        .clock    (inputs[5]),
        .reset    (inputs[4]),
        .start    (inputs[3]),
        .point    (inputs[2:1]),
        .cmp      (inputs[0]),
        .trim     (outputs[17:12]),
        .trim_high(outputs[11:7]),
        .trim_low (outputs[6:2]),
        .tm       (outputs[1]),
        .done     (outputs[0])
    );

endmodule
