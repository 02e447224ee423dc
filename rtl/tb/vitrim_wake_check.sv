// vitrim_wake against a reference model of its sequence, for one parameter set
`timescale 1ns / 1ps

module vitrim_wake_check #(
    parameter int PRE_CYCLES    = 3,
    parameter int FAST_CYCLES   = 52,
    parameter int READY_CYCLES  = 66,
    parameter int RANDOM_CYCLES = 30000,
    parameter int unsigned SEED = 1
);

    localparam real Period = 30517.578;  // ns, 32.768 kHz

    typedef enum int {Idle, Waiting, Pre, Fast, Gap, Ready, PhaseCount} phase_t;
    typedef enum int {Reset, EnDrop, OkDrop, OkGlitch, KindCount} kind_t;

    logic clk = 1'b0;
    logic rst_n;
    logic en_req = 1'b0;
    logic ok = 1'b0;
    logic en, pre, fast, ready;

    vitrim_wake #(
        .PRE_CYCLES(PRE_CYCLES),
        .FAST_CYCLES(FAST_CYCLES),
        .READY_CYCLES(READY_CYCLES)
    ) dut (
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

    // reference model
    // en is en_req one edge later. ok counts only while the macro is enabled, and reaches the
    // sequence through two flops, which an edge with en_req low empties. The sequence runs while en_req and that ok are both high;
    // its age is the number of edges since the first one that saw both.
    logic model_en, ok_first, ok_second, running;
    logic model_pre, model_fast, model_ready;
    int age;
    int unsigned cycles = 0;
    int unsigned reached[PhaseCount];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_en = 1'b0;
            ok_first = 1'b0;
            ok_second = 1'b0;
            running = 1'b0;
            age = 0;
        end else begin
            cycles++;
            if (en_req && ok_second) begin
                age = running ? age + 1 : 0;
                running = 1'b1;
                if (age == 0) reached[Pre]++;
                if (age == PRE_CYCLES) reached[Fast]++;
                if (age == FAST_CYCLES) reached[Gap]++;
                if (age == READY_CYCLES) reached[Ready]++;
            end else begin
                running = 1'b0;
            end
            ok_second = en_req && ok_first;
            ok_first = en_req && ok && model_en;
            model_en = en_req;
        end
        model_pre = running && age < PRE_CYCLES;
        model_fast = running && age < FAST_CYCLES;
        model_ready = running && age >= READY_CYCLES;
    end

    function automatic phase_t phase_now();
        if (!running && model_en) return Waiting;
        if (!running) return Idle;
        if (age < PRE_CYCLES) return Pre;
        if (age < FAST_CYCLES) return Fast;
        if (age < READY_CYCLES) return Gap;
        return Ready;
    endfunction

    function automatic string phase_name(int phase);
        case (phase)
            Idle: return "idle";
            Waiting: return "waiting for ok";
            Pre: return "pre";
            Fast: return "fast";
            Gap: return "fast to ready";
            default: return "ready";
        endcase
    endfunction

    function automatic string kind_name(int kind);
        case (kind)
            Reset: return "reset";
            EnDrop: return "en_req low";
            OkDrop: return "ok low";
            default: return "ok glitch";
        endcase
    endfunction

    // compare after every edge and every reset
    int unsigned checks = 0;
    int unsigned mismatches = 0;

    always @(posedge clk or negedge rst_n) begin
        #1;
        checks++;
        if ({en, pre, fast, ready} !== {model_en, model_pre, model_fast, model_ready}) begin
            mismatches++;
            if (mismatches <= 5)
                $display("mismatch (PRE %0d FAST %0d READY %0d) at %0.3f us: en pre fast ready %b %b %b %b, model %b %b %b %b",
                         PRE_CYCLES, FAST_CYCLES, READY_CYCLES, $realtime / 1000.0,
                         en, pre, fast, ready, model_en, model_pre, model_fast, model_ready);
        end
    end

    // stimulus
    int unsigned seed = SEED;
    int unsigned hits[KindCount][PhaseCount];
    int unsigned stuck = 0;
    realtime cycle_start;

    always @(posedge clk) cycle_start = $realtime;

    function automatic int pick(int span);
        return $urandom(seed) % span;
    endfunction

    // Inputs move only between 10 % and 90 % of the cycle, and glitches end before 95 %, so
    // nothing changes at a clock edge and the flops and the model see the same values.
    task automatic mid_cycle();
        @(posedge clk);
        #(Period * (0.1 + 0.8 * pick(1000) / 1000.0));
    endtask

    // a change held for hold edges, or for part of one cycle when hold is 0
    task automatic hold_for(input int hold);
        if (hold == 0) within_cycle();
        else repeat (hold) mid_cycle();
    endtask

    function automatic real left_before(real fraction);
        real left = cycle_start + fraction * Period - $realtime;
        return left > 0.0 ? left : 0.0;
    endfunction

    task automatic within_cycle();
        #(20 + left_before(0.95) * pick(1000) / 1000.0);
    endtask

    task automatic ok_blips();
        repeat (1 + pick(4)) begin
            within_cycle();
            ok = 1'b0;
            #(50 + pick(950));
            ok = 1'b1;
        end
    endtask

    // edges to wait for a phase of the model, at most the whole sequence and a long ok delay
    task automatic until_age(input int target);
        int edges = 0;
        while (!(running && age >= target) && edges < 2 * READY_CYCLES + 60) begin
            mid_cycle();
            edges++;
        end
        if (!(running && age >= target)) begin
            stuck++;
            $display("stuck (PRE %0d FAST %0d READY %0d) at %0.3f us waiting for age %0d",
                     PRE_CYCLES, FAST_CYCLES, READY_CYCLES, $realtime / 1000.0, target);
        end
    endtask

    function automatic int age_in(phase_t phase);
        int low, high;
        case (phase)
            Pre: begin low = 0; high = PRE_CYCLES - 1; end
            Fast: begin low = PRE_CYCLES; high = FAST_CYCLES - 1; end
            Gap: begin low = FAST_CYCLES; high = READY_CYCLES - 1; end
            default: begin low = READY_CYCLES; high = READY_CYCLES + 3; end
        endcase
        case (pick(3))
            0: return low;
            1: return high;
            default: return low + pick(high - low + 1);
        endcase
    endfunction

    // one disturbance in one phase, held for some edges (0: gone before the next edge)
    task automatic directed(input kind_t kind, input phase_t phase, input int hold);
        int late;

        // from rest, a wake with ok early, on time or late
        mid_cycle();
        en_req = 1'b0;
        ok = 1'b0;
        repeat (2) mid_cycle();
        case (pick(5))
            0: late = 0;
            1: late = 1;
            2: late = 2;
            3: late = 5;
            default: late = 40;
        endcase
        if (late == 0 && phase != Waiting) ok = 1'b1;
        mid_cycle();
        if (phase != Idle) en_req = 1'b1;
        if (phase == Idle || phase == Waiting) begin
            repeat (1 + pick(3)) mid_cycle();
        end else begin
            repeat (late) mid_cycle();
            ok = 1'b1;
            until_age(age_in(phase));
        end

        if (phase_now() != phase) begin
            stuck++;
            $display("stuck (PRE %0d FAST %0d READY %0d): %s not reached",
                     PRE_CYCLES, FAST_CYCLES, READY_CYCLES, phase_name(phase));
        end
        hits[kind][phase]++;
        case (kind)
            Reset: begin
                rst_n = 1'b0;
                hold_for(hold);
                rst_n = 1'b1;
            end
            EnDrop: begin
                en_req = 1'b0;
                hold_for(hold);
                en_req = 1'b1;
            end
            OkDrop: begin
                ok = 1'b0;
                hold_for(hold);
                ok = 1'b1;
            end
            OkGlitch: begin
                ok = 1'b1;
                ok_blips();
                // the later cycles may also hold ok low across their edge
                repeat (hold) begin
                    @(posedge clk);
                    #(Period * 0.1);
                    ok = 1'b1;
                    ok_blips();
                    if (pick(2)) begin
                        #(left_before(0.9));
                        ok = 1'b0;
                    end
                end
                @(posedge clk);
                #(Period * 0.1);
                ok = 1'b1;
            end
        endcase

        // the whole sequence again afterwards
        en_req = 1'b1;
        ok = 1'b1;
        until_age(READY_CYCLES + 2);
    endtask

    // random en_req and ok, with the odd reset
    task automatic random_run(input int count);
        int en_low = 0;
        int ok_low = 0;

        mid_cycle();
        en_req = 1'b1;
        ok = 1'b1;
        repeat (count) begin
            mid_cycle();
            if (en_low > 0) begin
                en_low--;
                if (en_low == 0) en_req = 1'b1;
            end
            if (ok_low > 0) begin
                ok_low--;
                if (ok_low == 0) ok = 1'b1;
            end
            case (pick(3 * READY_CYCLES))
                0: if (en_req) begin
                    hits[EnDrop][phase_now()]++;
                    en_req = 1'b0;
                    en_low = pick(4) == 0 ? 1 + pick(30) : 1 + pick(3);
                    // the analog ok falls with en and comes back late
                    if (pick(2)) begin
                        ok = 1'b0;
                        ok_low = en_low + pick(8);
                    end
                end
                1: begin
                    hits[OkDrop][phase_now()]++;
                    ok = 1'b0;
                    ok_low = pick(4) == 0 ? 1 + pick(30) : 1 + pick(3);
                end
                2: if (ok) begin
                    hits[OkGlitch][phase_now()]++;
                    ok_blips();
                end
                3: if (pick(4) == 0) begin
                    hits[Reset][phase_now()]++;
                    rst_n = 1'b0;
                    if (pick(2)) within_cycle();
                    else repeat (1 + pick(3)) mid_cycle();
                    rst_n = 1'b1;
                end
                default: ;
            endcase
        end
    endtask

    int unsigned failures = 0;
    logic done = 1'b0;
    int holds[5] = '{0, 1, 2, 3, 7};

    initial begin
        rst_n = 1'bx;
        #10;
        rst_n = 1'b0;
        mid_cycle();
        rst_n = 1'b1;

        for (int kind = 0; kind < KindCount; kind++)
            for (int phase = 0; phase < PhaseCount; phase++)
                if (!(kind == EnDrop && phase == Idle))
                    foreach (holds[i]) directed(kind_t'(kind), phase_t'(phase), holds[i]);

        random_run(RANDOM_CYCLES);
        repeat (2) @(posedge clk);

        failures = mismatches + stuck;
        $display("PRE %0d FAST %0d READY %0d: %0d cycles, %0d compared; pre reached %0d times, fast alone %0d, fast to ready %0d, ready %0d; %0d mismatching",
                 PRE_CYCLES, FAST_CYCLES, READY_CYCLES, cycles, checks,
                 reached[Pre], reached[Fast], reached[Gap], reached[Ready], mismatches);
        for (int phase = Pre; phase < PhaseCount; phase++)
            if (reached[phase] == 0) begin
                failures++;
                $display("PRE %0d FAST %0d READY %0d: %s never reached",
                         PRE_CYCLES, FAST_CYCLES, READY_CYCLES, phase_name(phase));
            end
        for (int kind = 0; kind < KindCount; kind++)
            for (int phase = 0; phase < PhaseCount; phase++)
                if (hits[kind][phase] == 0 && !(kind == EnDrop && phase == Idle)) begin
                    failures++;
                    $display("PRE %0d FAST %0d READY %0d: no %s in %s",
                             PRE_CYCLES, FAST_CYCLES, READY_CYCLES, kind_name(kind), phase_name(phase));
                end
        done = 1'b1;
    end

endmodule
