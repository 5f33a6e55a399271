// ----------------------------------------------------------------------------
// cricyc_bench.sv    model conversions of a list of inputs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// +inputs=FILE holds one differential input in volts a line, +count=N of
// them are converted back to back, and +codes=FILE receives one code a line.
module cricyc_bench;

    localparam real PERIOD_NS = 800.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    real  vin = 0.0;
    logic [9:0] code;
    logic done;

    cricyc_model dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .vin   (vin),
        .code  (code),
        .done  (done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    string  inputs_path, codes_path;
    integer inputs_file, codes_file, count, converted;
    real    values[$];
    real    value;

    initial begin
        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path)
            || !$value$plusargs("count=%d", count)) begin
            $display("model_bench: +inputs, +codes and +count are required");
            $finish;
        end
        inputs_file = $fopen(inputs_path, "r");
        if (inputs_file == 0) begin
            $display("model_bench: cannot open %s", inputs_path);
            $finish;
        end
        while ($fscanf(inputs_file, "%f", value) == 1)
            values.push_back(value);
        $fclose(inputs_file);
        if (values.size() != count) begin
            $display("model_bench: %0d inputs read, %0d expected", values.size(), count);
            $finish;
        end
        codes_file = $fopen(codes_path, "w");

        converted = 0;
        vin = values[0];
        #(2 * PERIOD_NS);
        rst_n = 1'b1;
        en    = 1'b1;
    end

    // Code of each conversion at its done period, and the next input
    always @(posedge clk) begin
        if (done && converted < count) begin
            $fdisplay(codes_file, "%0d", code);
            converted = converted + 1;
            if (converted < count)
                vin = values[converted];
            else begin
                $fclose(codes_file);
                $display("model_bench: done, %0d conversions", converted);
                $finish;
            end
        end
    end

endmodule
