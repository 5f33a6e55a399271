// ----------------------------------------------------------------------------
// cricyc_model.sv    real-number model of the cricyc macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The analog part follows the enables of the real FSM. Every step sets a
// target for the residue y, which y approaches with the hold step's time
// constant from the 10 ns closing delay on. The comparators see y at the
// falling clock edge of a compare step, and C1 and CD freeze their charge
// when A and CDCM open. Parameters come from plusargs and default to an
// ideal macro.
module cricyc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  real        vin,
    output logic [9:0] code,
    output logic       done
);

    // Enable bits of cyclic_fsm
    localparam int SW_A    = 0;
    localparam int SW_B    = 1;
    localparam int SW_RP   = 2;
    localparam int SW_RN   = 3;
    localparam int SW_RZ   = 4;
    localparam int SW_X    = 5;
    localparam int SW_C1CM = 6;
    localparam int SW_U    = 7;
    localparam int SW_C2CM = 8;
    localparam int SW_C2Y  = 9;
    localparam int SW_CDY  = 10;
    localparam int SW_CDCM = 11;
    localparam int SW_CDX  = 12;
    localparam int SW_NRM  = 13;
    localparam int SW_CRS  = 14;
    localparam int SW_CX   = 15;
    localparam int SW_PHR  = 16;
    localparam int SW_PHC  = 17;
    localparam int SW_CMP  = 18;

    localparam real CLOSE_NS = 10.0;

    logic        hi, lo;
    logic [18:0] sw;

    cyclic_fsm fsm (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .hi    (hi),
        .lo    (lo),
        .sw    (sw),
        .code  (code),
        .done  (done)
    );

    // Parameters
    real    vref         = 0.5;
    real    gain         = 0.0;
    real    offset_minus = 0.0;
    real    offset_zero  = 0.0;
    real    offset_plus  = 0.0;
    real    step         = 0.0;     // V, level step of the transfer output
    real    step_width   = 0.0;     // V, 0 leaves the step out
    real    threshold_hi = 0.125;
    real    threshold_lo = -0.125;
    real    settle_tau   = 0.0;     // ns, 0 settles at once
    real    noise_sample = 0.0;     // V rms, C1 sampling vin
    real    noise_store  = 0.0;     // V rms, each CD sample of y
    integer seed         = 1;

    initial begin
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("gain=%f", gain));
        void'($value$plusargs("offset_minus=%f", offset_minus));
        void'($value$plusargs("offset_zero=%f", offset_zero));
        void'($value$plusargs("offset_plus=%f", offset_plus));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("step_width=%f", step_width));
        if (!$value$plusargs("threshold_hi=%f", threshold_hi)) threshold_hi = vref / 4;
        if (!$value$plusargs("threshold_lo=%f", threshold_lo)) threshold_lo = -vref / 4;
        void'($value$plusargs("settle_tau=%f", settle_tau));
        void'($value$plusargs("noise_sample=%f", noise_sample));
        void'($value$plusargs("noise_store=%f", noise_store));
        void'($value$plusargs("seed=%d", seed));
    end

    // Seeded Gaussian draw, in units of sigma
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Residue y = (1 + g)(2x - D Vref) + o_D + a tanh((x - D Vref) / w)
    function automatic real residue(input real x, input integer d);
        real offset, level;
        offset = (d > 0) ? offset_plus : (d < 0) ? offset_minus : offset_zero;
        level  = (step_width > 0.0) ? step * $tanh((x - d * vref) / step_width) : 0.0;
        return (1.0 + gain) * (2.0 * x - d * vref) + offset + level;
    endfunction

    // y at a time after the step's rising edge
    function automatic real settled(input real start, input real goal, input real t_ns);
        if (settle_tau <= 0.0 || t_ns <= CLOSE_NS)
            return (settle_tau <= 0.0) ? goal : start;
        return goal + (start - goal) * $exp(-(t_ns - CLOSE_NS) / settle_tau);
    endfunction

    real         held;            // charge that C1 took from vin
    real         x;               // value that CD stored
    real         y_start, y_goal, y;
    integer      decision;
    real         edge_ns, period_ns;
    logic [18:0] ended;

    initial begin
        held = 0.0; x = 0.0; y_start = 0.0; y_goal = 0.0; y = 0.0;
        decision = 0; edge_ns = 0.0; period_ns = 800.0;
        hi = 1'b0; lo = 1'b0;
    end

    // Steps
    // The FSM's enables change by nonblocking assignment at the edge, so the
    // step that ended is read at the edge and the new one 1 ns later.
    always @(posedge clk) begin
        ended = sw;
        if ($realtime > edge_ns)
            period_ns = $realtime - edge_ns;
        y = settled(y_start, y_goal, period_ns);
        edge_ns = $realtime;

        if (ended[SW_A])
            held = vin + noise_sample * gauss();
        if (ended[SW_CDCM])
            x = y + noise_store * gauss();

        #1;
        y_start = y;
        if (sw[SW_A])
            y_goal = 0.0;
        else if (sw[SW_B] && sw[SW_PHR] && !sw[SW_CRS])
            y_goal = held;
        else if (sw[SW_C2Y]) begin
            decision = sw[SW_RP] ? 1 : sw[SW_RN] ? -1 : 0;
            y_goal   = x - decision * vref;
        end else if (sw[SW_CRS])
            y_goal = x;
        else if (sw[SW_PHC] && ended[SW_CRS])
            y_goal = residue(x, decision);
    end

    // Comparators, strobed on the falling edge of a compare step
    always @(negedge clk) begin
        if (sw[SW_CMP]) begin
            y  = settled(y_start, y_goal, $realtime - edge_ns);
            hi = (y > threshold_hi);
            lo = (y > threshold_lo);
        end
    end

endmodule
