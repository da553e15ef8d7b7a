`timescale 1ns / 1ps

// ngspice's vlnggen reorders ports, so d_cosim sees one input and one output vector
module trim_sar_cosim (
    input  logic [3:0] pins_in,
    output logic [5:0] pins_out
);

    trim_sar sar (
        .fclk    (pins_in[0]),
        .rst_n   (pins_in[1]),
        .trim    (pins_in[2]),
        .decision(pins_in[3]),
        .code    (pins_out[4:0]),
        .done    (pins_out[5])
    );

endmodule
