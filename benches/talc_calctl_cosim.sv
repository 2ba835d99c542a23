// Calibration logic with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps

module talc_calctl_cosim (
    input  logic [8:0]  pins_in,   // clk rstn calen pd comp ftrim[3:0]
    output logic [10:0] pins_out   // code[3:0] testp testn side fast sample strobe caldone
);

    talc_calctl logic_block (
        .clk(pins_in[8]),
        .rstn(pins_in[7]),
        .calen(pins_in[6]),
        .pd(pins_in[5]),
        .comp(pins_in[4]),
        .ftrim(pins_in[3:0]),
        .code(pins_out[10:7]),
        .testp(pins_out[6]),
        .testn(pins_out[5]),
        .side(pins_out[4]),
        .fast(pins_out[3]),
        .sample(pins_out[2]),
        .strobe(pins_out[1]),
        .caldone(pins_out[0])
    );

endmodule
