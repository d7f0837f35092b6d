// Self-checking bench of the sequencer driving the real-number model of the macro.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real Period = 62.5;
    localparam real NominalVdd = 0.6;
    localparam int AccessPhases = 8;
    localparam int WakePhases = 10;
    localparam int MaxMessages = 40;
    localparam int Seed = 1;

    // Enables of an access, one bit a half period
    // Bit 2p is the first half of phase Pp and bit 2p+1 its second half, after
    // the falling edge, so mid P0 to mid P3 is bits 1 to 6.
    localparam logic [15:0] ReadWordLine = 16'b0000_0000_0111_1110;
    localparam logic [15:0] ReadLatch = 16'b0000_0000_1111_1100;
    localparam logic [15:0] ReadPrecharge = 16'b0000_0011_1111_1100;
    localparam logic [15:0] WriteFloat = 16'b0000_0000_0001_1110;
    localparam logic [15:0] WriteWordLine = 16'b0000_0000_1111_1100;

    typedef enum logic [2:0] {
        RefIdle, RefAccess, RefEnterHold, RefEnterSleep, RefAsleep, RefWake
    } ref_state_t;

    // Tile
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        req = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic        sleep_req = 1'b0;
    real         vdd = NominalVdd;

    // Macro controls
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic        rwl_en, wwl_en, float_en, precharge_b, latch_en;
    logic        sleep, hold, ready, asleep;
    logic [15:0] dout;

    sequencer dut (
        .clk, .rst_n, .req, .we, .addr, .din, .sleep_req,
        .addr_q, .din_q, .rwl_en, .wwl_en, .float_en, .precharge_b, .latch_en,
        .sleep, .hold, .ready, .asleep
    );

    sram16x16_model macro (
        .addr(addr_q), .din(din_q),
        .rwl_en, .wwl_en, .float_en, .precharge_b, .latch_en,
        .sleep, .hold, .vdd, .dout
    );

    always #(Period / 2) clk = ~clk;

    // Results
    int failures = 0;
    int checks = 0;
    int words_checked = 0;
    int reads_done = 0;
    int writes_done = 0;
    int seed = Seed;

    function automatic void check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= MaxMessages)
                $display("FAIL at %0.1f ns: %s", $realtime, what);
            else if (failures == MaxMessages + 1)
                $display("FAIL: further failures are counted but not shown");
        end
    endfunction

    // Reference sequencer
    // Built from the documented behaviour, not from the RTL's decode, and
    // stepped with the tile's inputs as they stand at each rising edge.
    ref_state_t  ref_state = RefAsleep;
    int          ref_phase = 0;
    logic        ref_write = 1'b0;
    logic [3:0]  ref_addr = '0;
    logic [15:0] ref_din = '0;
    logic        ref_started = 1'b0;

    // Own copy of the memory
    logic [15:0] memory [16];
    logic        known [16];

    // Coverage, one bit for every phase of every state
    logic [15:0] seen_read, seen_write, seen_wake;
    logic [5:0]  seen_state;
    logic [15:0] reset_read [2], reset_write [2], reset_wake [2];
    logic [5:0]  reset_state [2];

    initial begin
        for (int row = 0; row < 16; row++) begin
            memory[row] = 'x;
            known[row] = 1'b0;
        end
        seen_read = '0;
        seen_write = '0;
        seen_wake = '0;
        seen_state = '0;
        for (int half = 0; half < 2; half++) begin
            reset_read[half] = '0;
            reset_write[half] = '0;
            reset_wake[half] = '0;
            reset_state[half] = '0;
        end
    end

    function automatic logic ref_accepting();
        return ref_state == RefIdle ||
               (ref_state == RefAccess && ref_phase == AccessPhases - 1);
    endfunction

    // A write cut short by reset leaves its row unknown until it is written again.
    always @(negedge rst_n) begin
        if (ref_state == RefAccess && ref_write && ref_phase <= 3)
            known[ref_addr] = 1'b0;
        ref_state = RefAsleep;
        ref_phase = 0;
        ref_write = 1'b0;
        ref_addr = '0;
        ref_din = '0;
    end

    always @(posedge clk) begin
        if (rst_n) begin
            ref_started = 1'b0;
            if (ref_accepting() && req) begin
                ref_state = RefAccess;
                ref_phase = 0;
                ref_write = we;
                ref_addr = addr;
                ref_started = 1'b1;
                if (we) begin
                    ref_din = din;
                    memory[addr] = din;
                    known[addr] = 1'b1;
                    writes_done++;
                end else begin
                    reads_done++;
                end
            end else if (ref_accepting() && sleep_req) begin
                ref_state = RefEnterHold;
                ref_phase = 0;
            end else begin
                case (ref_state)
                    RefAccess:
                        if (ref_phase == AccessPhases - 1) ref_state = RefIdle;
                        else ref_phase++;
                    RefEnterHold: ref_state = RefEnterSleep;
                    RefEnterSleep: ref_state = RefAsleep;
                    RefAsleep:
                        if (!sleep_req) begin
                            ref_state = RefWake;
                            ref_phase = 0;
                        end
                    RefWake:
                        if (ref_phase == WakePhases - 1) ref_state = RefIdle;
                        else ref_phase++;
                    default: ;
                endcase
            end

            seen_state[ref_state] = 1'b1;
            if (ref_state == RefAccess && ref_write) seen_write[ref_phase] = 1'b1;
            if (ref_state == RefAccess && !ref_write) seen_read[ref_phase] = 1'b1;
            if (ref_state == RefWake) seen_wake[ref_phase] = 1'b1;
        end
    end

    // Outputs expected in the first (half = 0) or second half of the period
    function automatic logic [4:0] ref_enables(input int half);
        int bit_index;
        logic [4:0] enables;
        enables = '0;
        bit_index = 2 * ref_phase + half;
        if (ref_state == RefAccess && !ref_write) begin
            enables[4] = ReadWordLine[bit_index];
            enables[0] = ReadLatch[bit_index];
            enables[1] = ReadPrecharge[bit_index];
        end else if (ref_state == RefAccess) begin
            enables[2] = WriteFloat[bit_index];
            enables[3] = WriteWordLine[bit_index];
        end
        return enables;
    endfunction

    function automatic logic [3:0] ref_status();
        logic hold_expected, sleep_expected, asleep_expected, ready_expected;
        hold_expected = ref_state == RefEnterHold || ref_state == RefEnterSleep ||
                        ref_state == RefAsleep || ref_state == RefWake;
        sleep_expected = ref_state == RefEnterSleep || ref_state == RefAsleep;
        asleep_expected = ref_state == RefAsleep;
        ready_expected = ref_accepting();
        return {hold_expected, sleep_expected, asleep_expected, ready_expected};
    endfunction

    // Read data obligation
    // A read's word must be on dout at the end of P3, while the latch is still
    // open, and stays there until the next read opens the latch. While hold is
    // high dout must be low. After a wake or a reset nothing is owed until the
    // next read, because the latch lost its supply.
    logic        owed = 1'b0;
    logic [15:0] owed_word;
    logic        read_pending = 1'b0;
    logic [15:0] read_word;
    logic        read_known;
    logic [3:0]  read_row;

    always @(negedge rst_n) begin
        owed = 1'b0;
        read_pending = 1'b0;
    end

    // Previous sample, for the rules across an edge
    logic        last_valid = 1'b0;
    logic        last_ready, last_req, last_hold, last_sleep, last_asleep;
    logic [3:0]  last_addr_q, last_addr;
    logic [15:0] last_din_q;
    realtime     sleep_fell = 0;

    always @(negedge rst_n) last_valid = 1'b0;

    task automatic compare(input int half);
        logic [4:0] enables;
        logic [3:0] status;
        string where;

        where = $sformatf("%s P%0d, %0s half", ref_state.name(), ref_phase, half ? "second" : "first");
        // Reduction rather than $isunknown, which Icarus gets wrong on a concatenation
        check((^{addr_q, din_q, rwl_en, wwl_en, float_en, precharge_b, latch_en,
                 sleep, hold, ready, asleep}) !== 1'bx,
              $sformatf("unknown sequencer output in %s", where));

        // Phase table and status against the reference
        enables = ref_enables(half);
        status = ref_status();
        check({rwl_en, wwl_en, float_en, precharge_b, latch_en} === enables,
              $sformatf("enables rwl/wwl/float/precharge_b/latch %b, expected %b in %s",
                        {rwl_en, wwl_en, float_en, precharge_b, latch_en}, enables, where));
        check({hold, sleep, asleep, ready} === status,
              $sformatf("hold/sleep/asleep/ready %b, expected %b in %s",
                        {hold, sleep, asleep, ready}, status, where));
        check(addr_q === ref_addr, $sformatf("addr_q %h, expected %h in %s", addr_q, ref_addr, where));
        check(din_q === ref_din, $sformatf("din_q %h, expected %h in %s", din_q, ref_din, where));

        // Handshake rules, whatever the phase
        check(!(asleep && !(hold && sleep)), $sformatf("asleep without hold and sleep in %s", where));
        check(!((hold || sleep) && (rwl_en || wwl_en || float_en || precharge_b || latch_en || ready)),
              $sformatf("access enable or ready with hold or sleep up in %s", where));
        check(!(ready && (rwl_en || wwl_en || float_en || precharge_b || latch_en)),
              $sformatf("ready while an enable is still up in %s", where));
        if (last_valid) begin
            check(!(asleep && !last_asleep && !(last_hold && last_sleep)),
                  $sformatf("asleep rose before hold and sleep were both up, in %s", where));
            check(!(hold && !last_hold && !last_ready),
                  $sformatf("hold rose outside a state that takes a sleep request, in %s", where));
            if (half == 0) begin
                if (last_ready && last_req)
                    check(addr_q === last_addr,
                          $sformatf("ready and req at the edge but row %h not taken, in %s", last_addr, where));
                else
                    check(addr_q === last_addr_q && din_q === last_din_q,
                          $sformatf("addr_q or din_q moved at an edge without ready and req, in %s", where));
            end
        end

        // Hold through the wake
        if (last_valid && last_sleep && !sleep) sleep_fell = $realtime;
        if (last_valid && last_hold && !hold && sleep_fell > 0) begin
            check($realtime - sleep_fell > WakePhases * Period - Period / 2,
                  $sformatf("hold fell %0.1f ns after sleep, before the %0d wake phases were over",
                            $realtime - sleep_fell, WakePhases));
            sleep_fell = 0;
        end

        // Read data
        if (hold) begin
            check(dout === 16'h0000, $sformatf("dout %h while hold is high, in %s", dout, where));
            owed = 1'b0;
        end else if (ref_state == RefAccess && !ref_write && 2 * ref_phase + half == 7) begin
            if (read_known) begin
                check(dout === read_word,
                      $sformatf("read of row %0d gave %h, expected %h", read_row, dout, read_word));
                words_checked++;
            end
            owed = read_known;
            owed_word = read_word;
        end else if (ref_state == RefAccess && !ref_write && ReadLatch[2 * ref_phase + half]) begin
            owed = 1'b0;
        end else if (owed) begin
            check(dout === owed_word,
                  $sformatf("dout %h, expected the last read word %h held, in %s", dout, owed_word, where));
        end

        last_valid = 1'b1;
        last_ready = ready;
        last_req = req;
        last_hold = hold;
        last_sleep = sleep;
        last_asleep = asleep;
        last_addr_q = addr_q;
        last_din_q = din_q;
        last_addr = addr;
    endtask

    // Word owed by each read, taken from the own copy as the read starts
    always @(posedge clk) begin
        #1;
        if (ref_started && !ref_write) begin
            read_row = ref_addr;
            read_known = known[ref_addr];
            read_word = memory[ref_addr];
        end
    end

    // Sampling, once in each half period away from the edges
    // Tile inputs change 5 ns after the rising edge, so the second sample of a
    // period shows what the next edge will take.
    logic checking = 1'b0;

    always @(posedge clk) begin
        #15;
        if (checking && rst_n) compare(0);
        #31;
        if (checking && rst_n) compare(1);
    end

    // Tile procedures
    task automatic next_edge();
        @(posedge clk);
        #5;
    endtask

    task automatic idle(input int periods);
        repeat (periods) next_edge();
    endtask

    // Present one request and hold it until an edge takes it
    // A restless tile shows other rows and data while ready is low and puts
    // its own back only once it sees ready, which checks that nothing is taken
    // early. The own copy follows whatever the reference took.
    task automatic request(input logic write, input logic [3:0] row, input logic [15:0] word,
                           input logic restless = 1'b0);
        logic taken;
        int waited;
        req = 1'b1;
        we = write;
        addr = row;
        din = write ? word : 16'($random(seed));
        waited = 0;
        forever begin
            @(negedge clk);
            taken = ready;
            if (restless && !taken) begin
                addr = 4'($random(seed));
                din = 16'($random(seed));
            end else if (restless) begin
                addr = row;
                if (write) din = word;
            end
            next_edge();
            if (taken) break;
            waited++;
            if (waited > 40) begin
                check(1'b0, $sformatf("request for row %0d never taken", row));
                break;
            end
        end
        req = 1'b0;
        we = 1'b0;
    endtask

    task automatic write_word(input logic [3:0] row, input logic [15:0] word);
        request(1'b1, row, word);
    endtask

    task automatic read_word_of(input logic [3:0] row);
        request(1'b0, row, '0);
    endtask

    // Wait for ready or asleep as the tile sees it, in the second half period
    task automatic wait_ready(input int limit);
        int periods;
        periods = 0;
        while (1) begin
            @(negedge clk);
            if (ready) break;
            periods++;
            if (periods > limit) begin
                check(1'b0, "ready never came");
                break;
            end
        end
        next_edge();
    endtask

    task automatic wait_asleep(input int limit);
        int periods;
        periods = 0;
        while (1) begin
            @(negedge clk);
            if (asleep) break;
            periods++;
            if (periods > limit) begin
                check(1'b0, "asleep never came");
                break;
            end
        end
        next_edge();
    endtask

    task automatic read_all();
        for (int row = 0; row < 16; row++) read_word_of(4'(row));
    endtask

    // Sleep with the supply lowered while asleep, then wake
    // The supply may drop only once asleep is seen and must be back before
    // sleep_req falls. Requests made meanwhile must not be taken.
    task automatic sleep_cycle(input real low_vdd, input int asleep_periods, input logic poke);
        sleep_req = 1'b1;
        wait_asleep(10);
        vdd = low_vdd;
        for (int period = 0; period < asleep_periods; period++) begin
            req = poke && period % 3 == 0;
            we = 1'b1;
            addr = 4'($random(seed));
            din = 16'($random(seed));
            next_edge();
        end
        req = 1'b0;
        vdd = NominalVdd;
        idle(4);
        sleep_req = 1'b0;
        if (poke) begin
            req = 1'b1;
            we = 1'b0;
            addr = 4'd3;
        end
        wait_ready(WakePhases + 4);
        req = 1'b0;
    endtask

    // Reset at a given point
    // The reset is asserted 15 ns (first half) or 45 ns (second half) after a
    // rising edge and released mid-period, and must act at once.
    task automatic reset_here(input int half);
        #(half ? 40 : 10);
        check(!(vdd < NominalVdd && !asleep), "bench fault: supply lowered while not asleep");
        if (ref_state == RefAccess && ref_write) reset_write[half][ref_phase] = 1'b1;
        else if (ref_state == RefAccess) reset_read[half][ref_phase] = 1'b1;
        else if (ref_state == RefWake) reset_wake[half][ref_phase] = 1'b1;
        reset_state[half][ref_state] = 1'b1;
        rst_n = 1'b0;
        #1;
        check({rwl_en, wwl_en, float_en, precharge_b, latch_en, ready} === 6'b0 &&
              {sleep, hold, asleep} === 3'b111 && addr_q === 4'h0 && din_q === 16'h0,
              $sformatf("outputs not at their reset values just after reset in %s P%0d",
                        ref_state.name(), ref_phase));
        req = 1'b0;
        sleep_req = 1'b0;
        @(posedge clk);
        vdd = NominalVdd;
        @(posedge clk);
        #20;
        rst_n = 1'b1;
        wait_ready(WakePhases + 4);
    endtask

    // Drive the sequencer into a state and phase, then reset it there
    task automatic reset_in(input ref_state_t target, input int phase, input logic write, input int half);
        logic [3:0] row;
        row = 4'($random(seed));
        wait_ready(AccessPhases + WakePhases);
        case (target)
            RefIdle: begin
                idle(2);
            end
            RefAccess: begin
                request(write, row, 16'($random(seed)));
                idle(phase);
            end
            RefEnterHold, RefEnterSleep, RefAsleep: begin
                sleep_req = 1'b1;
                @(negedge clk);
                next_edge();
                if (target != RefEnterHold) next_edge();
                if (target == RefAsleep) begin
                    next_edge();
                    vdd = 0.4;
                end
            end
            RefWake: begin
                sleep_req = 1'b1;
                wait_asleep(10);
                sleep_req = 1'b0;
                next_edge();
                idle(phase);
            end
            default: ;
        endcase
        reset_here(half);

        // The row must still read back, unless its write was cut short
        read_word_of(row);
        write_word(row, 16'($random(seed)));
        read_word_of(row);
    endtask

    // Corner words
    logic [15:0] corner_words [16] = '{
        16'h0000, 16'hffff, 16'haaaa, 16'h5555, 16'h00ff, 16'hff00, 16'h0001, 16'h8000,
        16'hfffe, 16'h7fff, 16'h0f0f, 16'hf0f0, 16'h3333, 16'hcccc, 16'h8001, 16'h7ffe
    };

    int coverage_holes;

    initial begin
        // Reset from power-up
        rst_n = 1'b0;
        #(2 * Period + 20);
        checking = 1'b1;
        rst_n = 1'b1;
        wait_ready(WakePhases + 4);

        // Corner words, back to back, then their inverses
        for (int row = 0; row < 16; row++) write_word(4'(row), corner_words[row]);
        read_all();
        for (int row = 0; row < 16; row++) write_word(4'(row), ~corner_words[(row + 5) % 16]);
        read_all();

        // Write then read of the same row, back to back
        for (int pair = 0; pair < 48; pair++) begin
            logic [3:0] row;
            row = 4'($random(seed));
            write_word(row, 16'($random(seed)));
            read_word_of(row);
        end

        // Random accesses with random gaps, some from a restless tile
        for (int access = 0; access < 300; access++) begin
            logic [3:0] row;
            row = 4'($random(seed));
            request($random(seed) % 2 == 0, row, 16'($random(seed)), $random(seed) % 4 == 0);
            idle($unsigned($random(seed)) % 4);
        end
        read_all();

        // Sleep without and with the lowered supply, 10 us at 0.4 V
        sleep_cycle(NominalVdd, 3, 1'b0);
        read_all();
        sleep_cycle(0.4, 160, 1'b1);
        read_all();

        // Sleep request raised in every phase of a read and a write
        for (int write = 0; write < 2; write++) begin
            for (int phase = 0; phase < AccessPhases; phase++) begin
                logic [3:0] row;
                row = 4'($random(seed));
                request(write == 1, row, 16'($random(seed)));
                idle(phase);
                sleep_req = 1'b1;
                wait_asleep(AccessPhases + 4);
                vdd = 0.4;
                idle(2);
                vdd = NominalVdd;
                idle(1);
                sleep_req = 1'b0;
                wait_ready(WakePhases + 4);
                read_word_of(row);
            end
        end

        // Request and sleep request together: the access goes first
        sleep_req = 1'b1;
        for (int access = 0; access < 6; access++)
            request(access % 2 == 0, 4'(access), 16'($random(seed)));
        wait_asleep(AccessPhases + 4);
        idle(3);
        sleep_req = 1'b0;
        wait_ready(WakePhases + 4);
        read_all();

        // Sleep request withdrawn before asleep: the sequencer still goes to
        // sleep and then wakes at once
        wait_ready(AccessPhases);
        sleep_req = 1'b1;
        @(negedge clk);
        next_edge();
        sleep_req = 1'b0;
        wait_ready(WakePhases + 8);
        read_all();

        // Accesses at the top of the supply range
        vdd = 0.75;
        for (int access = 0; access < 32; access++)
            request(access % 3 != 2, 4'($random(seed)), 16'($random(seed)));
        read_all();
        vdd = NominalVdd;

        // Reset in every state and phase, in either half of the period
        for (int half = 0; half < 2; half++) begin
            reset_in(RefIdle, 0, 1'b0, half);
            for (int phase = 0; phase < AccessPhases; phase++) begin
                reset_in(RefAccess, phase, 1'b0, half);
                reset_in(RefAccess, phase, 1'b1, half);
            end
            reset_in(RefEnterHold, 0, 1'b0, half);
            reset_in(RefEnterSleep, 0, 1'b0, half);
            reset_in(RefAsleep, 0, 1'b0, half);
            for (int phase = 0; phase < WakePhases; phase++)
                reset_in(RefWake, phase, 1'b0, half);
        end

        read_all();
        idle(4);
        checking = 1'b0;

        // Coverage of the bench itself
        coverage_holes = 0;
        if (seen_state !== 6'b111111) coverage_holes++;
        if (seen_read !== 16'h00ff || seen_write !== 16'h00ff || seen_wake !== 16'h03ff) coverage_holes++;
        for (int half = 0; half < 2; half++) begin
            if (reset_state[half] !== 6'b111111) coverage_holes++;
            if (reset_read[half] !== 16'h00ff || reset_write[half] !== 16'h00ff ||
                reset_wake[half] !== 16'h03ff) coverage_holes++;
        end
        check(coverage_holes == 0,
              $sformatf("bench missed states: seen %b read %h write %h wake %h, reset %b %b",
                        seen_state, seen_read, seen_write, seen_wake, reset_state[0], reset_state[1]));

        $display("note: %0d checks, %0d words read back, %0d reads, %0d writes, seed %0d",
                 checks, words_checked, reads_done, writes_done, Seed);
        $display("failures = %0d", failures);
        $finish;
    end

    // Runaway guard
    initial begin
        #20ms;
        $display("ERROR: sequencer_tb did not finish");
        $fatal(1);
    end

endmodule
