// Reset test of the sequencer: every output known after a reset in any state.
`timescale 1ns / 1ps

module reset_tb;

    localparam real Period = 62.5;
    localparam int Trials = 96;

    // Encoding of the sequencer's state type, in its declared order
    localparam int Idle = 0;
    localparam int Access = 1;
    localparam int EnterHold = 2;
    localparam int EnterSleep = 3;
    localparam int Asleep = 4;
    localparam int Wake = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        req, we, sleep_req;
    logic [3:0]  addr;
    logic [15:0] din;

    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic        rwl_en, wwl_en, float_en, precharge_b, latch_en;
    logic        sleep, hold, ready, asleep;

    sequencer dut (
        .clk, .rst_n, .req, .we, .addr, .din, .sleep_req,
        .addr_q, .din_q, .rwl_en, .wwl_en, .float_en, .precharge_b, .latch_en,
        .sleep, .hold, .ready, .asleep
    );

    always #(Period / 2) clk = ~clk;

    // Tile script
    // The tile is reset with the sequencer, so every trial replays the same
    // sequence: wake, read, write and read back to back, a write, sleep, three
    // periods asleep, wake and a last read. While reset is low the tile's
    // outputs are unknown, which the sequencer must not pass on.
    typedef enum logic [3:0] {
        ReadFirst, WriteSecond, ReadSecond, WriteThird, Rest, Sleep, Sleeping, ReadLast, Done
    } step_t;

    step_t       step;
    int          count;
    logic        tile_req, tile_we, tile_sleep;
    logic [3:0]  tile_addr;
    logic [15:0] tile_din;

    assign req = rst_n ? tile_req : 1'bx;
    assign we = rst_n ? tile_we : 1'bx;
    assign sleep_req = rst_n ? tile_sleep : 1'bx;
    assign addr = rst_n ? tile_addr : 4'bx;
    assign din = rst_n ? tile_din : 16'bx;

    always_comb begin
        tile_req = 1'b0;
        tile_we = 1'b0;
        tile_sleep = 1'b0;
        tile_addr = 4'd0;
        tile_din = 16'h0000;
        case (step)
            ReadFirst: begin
                tile_req = 1'b1;
                tile_addr = 4'd3;
            end
            WriteSecond: begin
                tile_req = 1'b1;
                tile_we = 1'b1;
                tile_addr = 4'd5;
                tile_din = 16'haaaa;
            end
            ReadSecond: begin
                tile_req = 1'b1;
                tile_addr = 4'd5;
            end
            WriteThird: begin
                tile_req = 1'b1;
                tile_we = 1'b1;
                tile_addr = 4'd9;
                tile_din = 16'h5555;
            end
            Sleep, Sleeping: tile_sleep = 1'b1;
            ReadLast: begin
                tile_req = 1'b1;
                tile_addr = 4'd9;
            end
            default: ;
        endcase
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= ReadFirst;
            count <= 0;
        end else begin
            case (step)
                ReadFirst, WriteSecond, ReadSecond, ReadLast:
                    if (ready) step <= step_t'(step + 1);
                WriteThird:
                    if (ready) begin
                        step <= Rest;
                        count <= 0;
                    end
                Rest:
                    if (count == 9) step <= Sleep;
                    else count <= count + 1;
                Sleep:
                    if (asleep) begin
                        step <= Sleeping;
                        count <= 0;
                    end
                Sleeping:
                    if (count == 2) step <= ReadLast;
                    else count <= count + 1;
                default: ;
            endcase
        end
    end

    // Unknown outputs, one bit a port
    localparam int Ports = 11;

    logic [Ports-1:0] unknown_seen = '0;

    function automatic string port_name(input int port);
        case (port)
            0: return "addr_q";
            1: return "din_q";
            2: return "rwl_en";
            3: return "wwl_en";
            4: return "float_en";
            5: return "precharge_b";
            6: return "latch_en";
            7: return "sleep";
            8: return "hold";
            9: return "ready";
            default: return "asleep";
        endcase
    endfunction

    function automatic logic [Ports-1:0] unknown_now();
        return {(^asleep) === 1'bx, (^ready) === 1'bx, (^hold) === 1'bx, (^sleep) === 1'bx,
                (^latch_en) === 1'bx, (^precharge_b) === 1'bx, (^float_en) === 1'bx,
                (^wwl_en) === 1'bx, (^rwl_en) === 1'bx, (^din_q) === 1'bx, (^addr_q) === 1'bx};
    endfunction

    task automatic look(input string when, input string where);
        logic [Ports-1:0] unknown;
        unknown = unknown_now();
        for (int port = 0; port < Ports; port++)
            if (unknown[port] && !unknown_seen[port])
                $display("UNKNOWN %s %s after reset in %s, at %0.1f ns",
                         port_name(port), when, where, $realtime);
        unknown_seen |= unknown;
    endtask

    // Reset coverage, one bit for every state and phase
    logic [3:0]  reset_other [2];
    logic [15:0] reset_read [2], reset_write [2], reset_wake [2];
    int          state_code, phase_code;

    function automatic string state_label();
        return $sformatf("state %0d phase %0d%s", state_code, phase_code,
                         state_code == Access ? (dut.write ? " write" : " read") : "");
    endfunction

    task automatic record(input int half);
        state_code = int'(dut.state);
        phase_code = int'(dut.phase);
        case (state_code)
            Access:
                if (dut.write) reset_write[half][phase_code] = 1'b1;
                else reset_read[half][phase_code] = 1'b1;
            Wake: reset_wake[half][phase_code] = 1'b1;
            Idle: reset_other[half][0] = 1'b1;
            EnterHold: reset_other[half][1] = 1'b1;
            EnterSleep: reset_other[half][2] = 1'b1;
            Asleep: reset_other[half][3] = 1'b1;
            default: ;
        endcase
    endtask

    // One reset, looked at at once, across two edges, and for a period after
    // its mid-period release
    task automatic reset_and_look(input string where);
        rst_n = 1'b0;
        #1;
        look("at once", where);
        @(posedge clk);
        #5;
        look("across an edge", where);
        @(negedge clk);
        #5;
        look("across a falling edge", where);
        @(posedge clk);
        #20;
        rst_n = 1'b1;
        repeat (4) begin
            #15.625;
            look("after release", where);
        end
    endtask

    int holes;

    initial begin
        for (int half = 0; half < 2; half++) begin
            reset_other[half] = '0;
            reset_read[half] = '0;
            reset_write[half] = '0;
            reset_wake[half] = '0;
        end

        // Power-up, before the first edge, so that every register is unknown
        #15;
        reset_and_look("the power-up state");

        // Reset after each number of periods of the script, 15 ns or 45 ns
        // after the rising edge
        for (int half = 0; half < 2; half++) begin
            for (int trial = 0; trial < Trials; trial++) begin
                @(posedge clk);
                repeat (trial) @(posedge clk);
                #(half ? 45 : 15);
                record(half);
                reset_and_look(state_label());
            end
        end

        holes = 0;
        for (int half = 0; half < 2; half++)
            if (reset_other[half] !== 4'hf || reset_read[half] !== 16'h00ff ||
                reset_write[half] !== 16'h00ff || reset_wake[half] !== 16'h03ff)
                holes++;
        if (holes != 0) begin
            $display("ERROR: reset_tb missed states: other %b %b, read %h %h, write %h %h, wake %h %h",
                     reset_other[0], reset_other[1], reset_read[0], reset_read[1],
                     reset_write[0], reset_write[1], reset_wake[0], reset_wake[1]);
            $fatal(1);
        end

        $display("note: %0d resets, in every state and phase and in both halves of the period",
                 2 * Trials + 1);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
