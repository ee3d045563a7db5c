// ============================================================================
// tsense_ctrl_cosim.sv  one-vector wrapper for ngspice d_cosim
// ============================================================================
`timescale 1ns/1ps

module tsense_ctrl_cosim (
    input  logic [18:0] stimulus,
    output logic [25:0] response
);

    tsense_ctrl control (
        .clk        (stimulus[0]),
        .rst_n      (stimulus[1]),
        .en         (stimulus[2]),
        .start      (stimulus[3]),
        .fine       (stimulus[4]),
        .trim       (stimulus[9:5]),
        .offset     (stimulus[17:10]),
        .cmp        (stimulus[18]),
        .code       (response[7:0]),
        .done       (response[8]),
        .busy       (response[9]),
        .phase_rst  (response[10]),
        .phase_smpe (response[11]),
        .phase_smp  (response[12]),
        .phase_amp  (response[13]),
        .phase_rrst (response[14]),
        .phase_p1   (response[15]),
        .phase_p2   (response[16]),
        .phase_cm1  (response[17]),
        .phase_cm2  (response[18]),
        .phase_pre  (response[25]),
        .range_fine (response[19]),
        .centre     (response[24:20])
    );

endmodule
