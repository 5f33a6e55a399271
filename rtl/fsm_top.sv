// ----------------------------------------------------------------------------
// fsm_top.sv    FSM with one input and one output vector
// ----------------------------------------------------------------------------

// ngspice vlnggen reorders ports, so d_cosim sees the FSM through one vector
// each way: in = {lo, hi, en, rst_n, clk}, out = {done, code, sw}.
module fsm_top (
    input  logic [4:0]  in,
    output logic [29:0] out
);

    logic [18:0] sw;
    logic [9:0]  code;
    logic        done;

    cyclic_fsm fsm (
        .clk   (in[0]),
        .rst_n (in[1]),
        .en    (in[2]),
        .hi    (in[3]),
        .lo    (in[4]),
        .sw    (sw),
        .code  (code),
        .done  (done)
    );

    assign out = {done, code, sw};

endmodule
