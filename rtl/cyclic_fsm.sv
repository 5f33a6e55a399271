// ----------------------------------------------------------------------------
// cyclic_fsm.sv    conversion control and digital correction
// ----------------------------------------------------------------------------

module cyclic_fsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        hi,       // residue above +Vref/4
    input  logic        lo,       // residue above -Vref/4
    output logic [18:0] sw,       // switch and phase enables, see SW_* below
    output logic [9:0]  code,
    output logic        done
);

    // Enable bits, in the order of the phase driver's inputs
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

    localparam int LAST_PERIOD = 49;

    typedef enum logic [2:0] {
        SAMPLE, HOLD, COMPARE, STORE, TRANSFER, RESTORE, RESIDUE
    } step_t;

    logic [5:0]         period, period_next;
    logic signed [11:0] sum;
    logic [1:0]         decision;           // {+1, -1}; 00 is zero
    logic               take;               // a decision is sampled at this edge
    logic [3:0]         index;              // 0 for D1 ... 9 for D10
    logic signed [11:0] weight;
    logic signed [11:0] step_value;
    logic [1:0]         decision_now;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [11:0]        biased;         // bits 11 and 0 are dropped by the shift
    /* verilator lint_on UNUSEDSIGNAL */

    // Period counter
    always_comb begin
        if (!en)
            period_next = '0;
        else if (period == LAST_PERIOD[5:0])
            period_next = '0;
        else
            period_next = period + 6'd1;
    end

    // Step of a period
    function automatic step_t step_of(input logic [5:0] p);
        logic [1:0] phase;
        phase = 2'(p - 6'd13);
        if (p <= 6'd9 || p == LAST_PERIOD[5:0])
            return SAMPLE;
        else if (p == 6'd10)
            return HOLD;
        else if (p == 6'd11)
            return COMPARE;
        else if (p == 6'd12)
            return STORE;
        else
            case (phase)
                2'd0:    return TRANSFER;
                2'd1:    return RESTORE;
                2'd2:    return RESIDUE;
                default: return STORE;
            endcase
    endfunction

    // Switch groups closed in each step
    function automatic logic [18:0] enables_of(input step_t s, input logic [1:0] d);
        logic [18:0] e;
        e = '0;
        case (s)
            SAMPLE:   begin e[SW_A] = 1; e[SW_X] = 1; e[SW_U] = 1; e[SW_C2CM] = 1;
                            e[SW_NRM] = 1; e[SW_CX] = 1; end
            HOLD:     begin e[SW_B] = 1; e[SW_X] = 1; e[SW_C2CM] = 1; e[SW_NRM] = 1;
                            e[SW_PHR] = 1; end
            COMPARE,
            RESIDUE:  begin e[SW_B] = 1; e[SW_X] = 1; e[SW_C2CM] = 1; e[SW_NRM] = 1;
                            e[SW_PHC] = 1; e[SW_CMP] = 1; end
            STORE:    begin e[SW_B] = 1; e[SW_X] = 1; e[SW_C2CM] = 1; e[SW_CDY] = 1;
                            e[SW_CDCM] = 1; e[SW_NRM] = 1; end
            TRANSFER: begin e[SW_X] = 1; e[SW_C2Y] = 1; e[SW_NRM] = 1;
                            e[SW_RP] = d[1]; e[SW_RN] = d[0]; e[SW_RZ] = ~|d; end
            RESTORE:  begin e[SW_B] = 1; e[SW_C1CM] = 1; e[SW_CDY] = 1; e[SW_CDX] = 1;
                            e[SW_CRS] = 1; e[SW_CX] = 1; e[SW_PHR] = 1; end
            default:  e = '0;
        endcase
        return e;
    endfunction

    // Decision sampling
    // D1 is strobed in period 11; D2 to D10 in periods 15, 19, ... 47.
    always_comb begin
        take  = 1'b0;
        index = 4'd0;
        if (period == 6'd11) begin
            take = 1'b1;
        end else if (period >= 6'd15 && period <= 6'd47 && period[1:0] == 2'd3) begin
            take  = 1'b1;
            index = 4'((period - 6'd11) >> 2);
        end
    end

    // hi without lo cannot happen in a working circuit and is taken as zero
    assign decision_now = (hi && lo) ? 2'b10 : (!hi && !lo) ? 2'b01 : 2'b00;
    assign weight       = 12'sd512 >>> index;
    assign step_value   = decision_now[1] ? weight : decision_now[0] ? -weight : 12'sd0;

    // Code (1024 + S) >> 1, a floor in 11 bits
    assign biased = 12'(sum + 12'sd1024);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period   <= '0;
            decision <= '0;
            sum      <= '0;
            sw       <= enables_of(SAMPLE, 2'b00);
            code     <= '0;
            done     <= 1'b0;
        end else begin
            period <= period_next;
            sw     <= enables_of(step_of(period_next), take ? decision_now : decision);
            if (take) begin
                decision <= decision_now;
                sum      <= (period == 6'd11) ? step_value : sum + step_value;
            end
            done <= (period_next == LAST_PERIOD[5:0]);
            if (period_next == LAST_PERIOD[5:0])
                code <= biased[10:1];  // bit 11 is zero for S in -1023 .. 1023
        end
    end

endmodule
