`timescale 1ns / 1ps

// Reset test of the wake-up sequencer with unknown and random inputs
module reset_tb;

    localparam int UNKNOWN_STEPS = 60;
    localparam int RESET_STEPS = 120;
    localparam int CLOCKS = 300;
    localparam int ROUNDS = 4;
    localparam int REPORTED = 10;

    logic clk, rst_n, enable, rx_only;
    logic bias_en, lo_en, tx_en, pa_en, ready;

    wake_sequencer sequencer (.*);

    int seed = 7919;
    bit counting = 1'b0;
    bit clock_running = 1'b0;
    int samples = 0, unknown_outputs = 0, unknown_before = 0, ready_rises = 0;
    logic last_ready = 1'bx;
    real  released;

    function automatic logic random_level();
        case ($unsigned($random(seed)) % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic random_bit();
        return $unsigned($random(seed)) % 2;
    endfunction

    function automatic real random_ns(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // Samples
    // Counting starts when clk and enable become known, a few clocks before rst_n rises.
    // bias_en follows enable at once, so it cannot be known any earlier, but from then on
    // every output must be.
    task automatic sample();
        bit unknown;
        unknown = !known(bias_en) || !known(lo_en) || !known(tx_en) || !known(pa_en)
                  || !known(ready);
        if (!counting) begin
            if (unknown)
                unknown_before++;
        end else begin
            samples++;
            if (unknown) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORTED)
                    $display("unknown output at %.3f ns: bias_en %b, lo_en %b, tx_en %b, pa_en %b, ready %b",
                             $realtime, bias_en, lo_en, tx_en, pa_en, ready);
            end
        end
    endtask

    initial begin
        #0.25;
        forever begin
            sample();
            #0.5;
        end
    end

    always @(bias_en or lo_en or tx_en or pa_en or ready)
        sample();

    always @(ready) begin
        if (counting && last_ready === 1'b0 && ready === 1'b1)
            ready_rises++;
        last_ready = ready;
    end

    always begin
        wait (clock_running);
        #10 clk = ~clk;
    end

    // rx_only toggles on its own after release, in short and long steps
    bit mode_running = 1'b0;

    always begin
        wait (mode_running);
        if (random_bit())
            #(random_ns(0.1, 30.0));
        else
            #(random_ns(30.0, 600.0));
        if (mode_running)
            rx_only = ~rx_only;
    end

    // One round: unknown inputs, reset, known inputs, release and random enable and
    // rx_only. The inputs become known with enable low in even rounds and high in odd
    // ones, and rx_only low in the first two rounds and high in the others.
    task automatic round(input int number);
        counting = 1'b0;
        clock_running = 1'b0;
        unknown_before = 0;

        // before reset
        rst_n = 1'bx;
        clk = 1'bx;
        enable = 1'bx;
        rx_only = 1'bx;
        repeat (UNKNOWN_STEPS) begin
            #(random_ns(0.2, 15.0));
            clk = random_level();
            enable = random_level();
            rx_only = random_level();
            if (random_bit())
                rst_n = random_bit() ? 1'bx : 1'bz;
            else
                rst_n = random_bit() ? 1'b1 : 1'bx;
        end

        // during reset
        #(random_ns(0.2, 15.0));
        rst_n = 1'b0;
        repeat (RESET_STEPS) begin
            #(random_ns(0.2, 15.0));
            clk = random_level();
            enable = random_level();
            rx_only = random_level();
        end

        // inputs known, still in reset
        #(random_ns(0.2, 15.0));
        clk = 1'b0;
        enable = number % 2;
        rx_only = number / 2 % 2;
        counting = 1'b1;
        clock_running = 1'b1;
        $display("round %0d: inputs known at %.3f ns, %0d samples with an unknown output before",
                 number, $realtime, unknown_before);
        repeat (3) @(posedge clk);
        #(random_ns(1.0, 19.0));
        rst_n = 1'b1;
        released = $realtime;
        mode_running = 1'b1;

        // random enable after reset, short pulses and whole sequences alike
        while ($realtime < released + CLOCKS * 20.0) begin
            if (random_bit())
                #(random_ns(0.1, 30.0));
            else
                #(random_ns(30.0, 400.0));
            enable = ~enable;
        end
        mode_running = 1'b0;
    endtask

    initial begin
        for (int number = 0; number < ROUNDS; number++)
            round(number);

        $display("%0d samples after the inputs were known, ready rose %0d times", samples,
                 ready_rises);
        if (ready_rises < ROUNDS)
            $fatal(1, "reset_tb: ready rose only %0d times in %0d rounds", ready_rises, ROUNDS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
