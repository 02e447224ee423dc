// Self-checking testbench of vitrim_wake: default timing and two short ones
`timescale 1ns / 1ps

module vitrim_wake_tb;

    vitrim_wake_check #(.SEED(11)) standard ();
    vitrim_wake_check #(.PRE_CYCLES(2), .FAST_CYCLES(5), .READY_CYCLES(9),
                        .RANDOM_CYCLES(10000), .SEED(23)) short_timing ();
    vitrim_wake_check #(.PRE_CYCLES(1), .FAST_CYCLES(2), .READY_CYCLES(3),
                        .RANDOM_CYCLES(10000), .SEED(37)) shortest_timing ();

    initial begin
        wait (standard.done && short_timing.done && shortest_timing.done);
        $display("%0d cycles in all", standard.cycles + short_timing.cycles + shortest_timing.cycles);
        $display("failures = %0d", standard.failures + short_timing.failures + shortest_timing.failures);
        $finish(0);
    end

    // a hung stimulus must not pass
    initial begin
        #5s;
        $fatal(1, "testbench did not finish");
    end

endmodule
