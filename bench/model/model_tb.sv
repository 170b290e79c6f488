`timescale 1ns / 1ps

// Gains of the model at the specification's LO points, and its 1 dB point at 2 GHz
module model_tb;

    logic bias_en = 1'b0, lo_en = 1'b0, tx_en = 1'b0, pa_en = 1'b0;
    real  bb_i = 0.0, bb_q = 0.0, f_lo_hz = 2e9, f_bb_hz = 200e6;
    real  out_i, out_q;
    real  amplitude = 0.01;
    string parameters;

    upconverter_model #(.PARAMETERS("upconverter_model.txt")) model (.*);

    // baseband tone, I = cos and Q = sin
    always #0.05 begin
        bb_i = amplitude * $cos(2.0 * 3.14159265358979 * f_bb_hz * $realtime * 1e-9);
        bb_q = amplitude * $sin(2.0 * 3.14159265358979 * f_bb_hz * $realtime * 1e-9);
    end

    function automatic real output_level();
        return $sqrt(out_i * out_i + out_q * out_q);
    endfunction

    task automatic gain_at(input string name, input real f_lo, input real f_bb);
        f_lo_hz = f_lo;
        f_bb_hz = f_bb;
        amplitude = 0.01;
        #20;
        $display("%s = %.4f", name, 20.0 * $log10(output_level() / amplitude));
    endtask

    real small_gain, level_db, input_dbm;
    initial begin
        #1 {bias_en, lo_en, tx_en, pa_en} = 4'b1111;
        #1000;

        gain_at("gain_100m_db", 1e8, 1e7);
        gain_at("gain_500m_db", 5e8, 5e7);
        gain_at("gain_1g_db", 1e9, 2e7);
        gain_at("gain_2g_db", 2e9, 2e8);
        gain_at("gain_5g_db", 5e9, 2e8);
        gain_at("gain_6g_db", 6e9, 2e8);

        // 1 dB point at 2 GHz, output power into 100 ohm
        f_lo_hz = 2e9;
        f_bb_hz = 2e8;
        amplitude = 0.001;
        #20 small_gain = output_level() / amplitude;
        for (amplitude = 0.001; amplitude < 1.0; amplitude = amplitude * 1.02) begin
            #2;
            if (output_level() < 0.891 * small_gain * amplitude) begin
                $display("op1db_dbm = %.3f",
                         10.0 * $log10(output_level() ** 2 / 200.0 / 1e-3));
                break;
            end
        end
        if (amplitude >= 1.0)
            $display("model_tb: no 1 dB point below 1 V of baseband");
        $finish;
    end

endmodule
