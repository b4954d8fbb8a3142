// ----------------------------------------------------------------------------
// athwart_model_tb.sv  coherent sine through the real-number model
// ----------------------------------------------------------------------------

// Clocks, reset and tone follow benches/harness.spice and adc_sine.sp at
// the 50 % points of their sources: clk rises at 1.025 ns, clks falls at
// 13.525 ns, reset is released at 3.025 ns, and the input is
// 0.9 V sin(2 pi fin t + 10 deg) differential. Words go to +words=FILE as
// "time_ns chan code", one line for each valid strobe.

`timescale 1ps / 1fs

module athwart_model_tb;

    localparam real PI = 3.14159265358979;

    real    fin       = 38.75e6;
    real    amplitude = 0.9;
    real    phase_deg = 10.0;
    int     words     = 68;
    string  word_file = "words.txt";

    logic       clk   = 1'b0;
    logic       clks  = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd    = 1'b0;
    real        vin   = 0.0;
    logic [7:0] code;
    logic       valid, chan, pd_ana;

    athwart_model dut (.clk, .rst_n, .clks, .pd, .vin, .code, .valid, .chan, .pd_ana);

    // ------------------------------------------------------------------------
    // Clocks and reset
    // ------------------------------------------------------------------------

    initial begin
        #1025;
        forever begin
            clk = 1'b1;
            #1250;
            clk = 1'b0;
            #1250;
        end
    end

    initial begin
        #8525;
        forever begin
            clks = 1'b1;
            #5000;
            clks = 1'b0;
            #7500;
        end
    end

    initial #3025 rst_n = 1'b1;

    // ------------------------------------------------------------------------
    // Tone
    // ------------------------------------------------------------------------

    // The model's ladder steps every 5 ps on the 5 ps grid, so the tone is
    // written half a step early with the value of the step that reads it.
    function automatic real tone(real time_ps);
        return amplitude * $sin(2.0 * PI * fin * time_ps * 1.0e-12 + phase_deg * PI / 180.0);
    endfunction

    initial begin
        vin = tone(0.0);
        #2.5;
        forever begin
            vin = tone($realtime + 2.5);
            #5;
        end
    end

    // ------------------------------------------------------------------------
    // Words
    // ------------------------------------------------------------------------

    int out, count = 0;

    initial begin
        void'($value$plusargs("fin=%f", fin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("phase_deg=%f", phase_deg));
        void'($value$plusargs("words=%d", words));
        void'($value$plusargs("words_file=%s", word_file));
        out = $fopen(word_file, "w");
        if (out == 0) begin
            $display("athwart_model_tb: cannot write %s", word_file);
            $fatal(1);
        end
    end

    always @(posedge valid) begin
        #1;
        $fwrite(out, "%.4f %0d %0d\n", $realtime / 1000.0, chan, code);
        count++;
        if (count == words) begin
            $fclose(out);
            $finish;
        end
    end

endmodule
