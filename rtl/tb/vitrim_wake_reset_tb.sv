// Reset test of vitrim_wake: unknown inputs, then reset in every phase
`timescale 1ns / 1ps

module vitrim_wake_reset_tb;

    localparam real Period = 30517.578;  // ns, 32.768 kHz
    localparam int ReadyCycles = 66;
    localparam int KnownEdges = 12;

    logic clk = 1'b0;
    logic rst_n;
    logic en_req;
    logic ok;
    logic en, pre, fast, ready;

    vitrim_wake dut (
        .clk(clk),
        .rst_n(rst_n),
        .en_req(en_req),
        .ok(ok),
        .en(en),
        .pre(pre),
        .fast(fast),
        .ready(ready)
    );

    always #(Period / 2) clk = ~clk;

    int unsigned seed = 5;
    int unsigned checks = 0;
    int unsigned unknown_outputs = 0;
    int unsigned unknown_before = 0;
    int unsigned cases = 0;
    typedef enum int {Idle, Pre, Fast, Gap, Ready} phase_t;

    task automatic mid_cycle();
        @(posedge clk);
        #(Period * (0.1 + 0.8 * ($urandom(seed) % 1000) / 1000.0));
    endtask

    // An output that is x or z counts, and so does one that is not 0 while reset is held.
    task automatic check(input string when, input logic in_reset);
        logic [3:0] outputs;
        outputs = {en, pre, fast, ready};
        for (int i = 0; i < 4; i++) begin
            checks++;
            if (outputs[i] !== 1'b0 && (in_reset || outputs[i] !== 1'b1)) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("%s at %0.3f us: en pre fast ready %b %b %b %b",
                             when, $realtime / 1000.0, en, pre, fast, ready);
            end
        end
    endtask

    // Inputs go unknown, for some edges or only just before reset is asserted between edges,
    // and take known values only before the release.
    task automatic reset_from_here(input string phase, input int unknown_edges);
        en_req = 1'bx;
        ok = 1'bx;
        if (unknown_edges == 0) #(Period * 0.05);
        else repeat (unknown_edges) mid_cycle();
        if ((^{en, pre, fast, ready}) === 1'bx) unknown_before++;
        rst_n = 1'b0;
        #1;
        check({"reset asserted in ", phase}, 1'b1);
        repeat (2) begin
            @(posedge clk);
            #1;
            check({"reset held from ", phase}, 1'b1);
        end
        mid_cycle();
        en_req = $urandom(seed) % 2;
        ok = $urandom(seed) % 2;
        mid_cycle();
        rst_n = 1'b1;
        repeat (KnownEdges) begin
            @(posedge clk);
            #1;
            check({"after reset from ", phase}, 1'b0);
        end
        cases++;
    endtask

    function automatic string phase_name(phase_t phase);
        case (phase)
            Idle: return "idle";
            Pre: return "pre";
            Fast: return "fast";
            Gap: return "fast to ready";
            default: return "ready";
        endcase
    endfunction

    task automatic wake_until(input phase_t phase);
        int edges = 0;
        logic fast_seen = 1'b0;
        logic reached = 1'b0;

        mid_cycle();
        en_req = 1'b1;
        ok = 1'b1;
        while (!reached && edges < ReadyCycles + 10) begin
            @(posedge clk);
            #1;
            edges++;
            fast_seen |= fast === 1'b1;
            case (phase)
                Pre: reached = pre === 1'b1;
                Fast: reached = fast === 1'b1 && pre === 1'b0;
                Gap: reached = fast_seen && fast === 1'b0 && ready === 1'b0;
                default: reached = ready === 1'b1;
            endcase
        end
        if (!reached) begin
            unknown_outputs++;
            $display("%s not reached", phase_name(phase));
        end
        #(Period * 0.3);
    endtask

    initial begin
        rst_n = 1'bx;
        en_req = 1'bx;
        ok = 1'bx;

        // power-up: everything unknown before the first reset
        repeat (3) mid_cycle();
        reset_from_here("power-up", 0);

        for (int phase = Idle; phase <= Ready; phase++)
            for (int unknown_edges = 0; unknown_edges <= 2; unknown_edges += 2) begin
                if (phase == Idle) begin
                    mid_cycle();
                    en_req = 1'b0;
                    ok = 1'b1;
                    repeat (3) mid_cycle();
                end else begin
                    wake_until(phase_t'(phase));
                end
                reset_from_here(phase_name(phase_t'(phase)), unknown_edges);
            end

        // every case has run all its checks
        if (cases != 11 || checks != 11 * 4 * (3 + KnownEdges)) begin
            unknown_outputs++;
            $display("reset test ran %0d cases and %0d checks", cases, checks);
        end
        $display("%0d resets (power-up, then idle, pre, fast, fast to ready and ready twice each), %0d output checks; outputs unknown before reset in %0d",
                 cases, checks, unknown_before);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    initial begin
        #1s;
        $fatal(1, "reset test did not finish");
    end

endmodule
