// Tile stand-in around the sequencer for the ngspice benches (d_cosim, ivlng).
//
// It plays the operations of a text file through the sequencer's handshake,
// keeps its own copy of the memory, and marks each read on the waveform with
// read_strobe and the word that the read must return on expected.
`timescale 1ns / 1ps

`ifndef OPS_FILE
`define OPS_FILE "ops.txt"
`endif

module access_driver (
    input  logic        clk,
    input  logic        rst_n,

    output logic [3:0]  addr_q,
    output logic [15:0] din_q,
    output logic        rwl_en,
    output logic        wwl_en,
    output logic        float_en,
    output logic        precharge_b,
    output logic        latch_en,
    output logic        sleep,
    output logic        hold,

    output logic        ready,
    output logic        asleep,
    output logic        read_strobe,
    output logic        write_strobe,
    output logic [15:0] expected,
    output logic        unknown,
    output logic        done
);

    localparam int MaxOps = 4096;
    localparam int StrobePhases = 7;

    typedef enum logic [2:0] {OpWrite, OpRead, OpSleep, OpWake, OpIdle} op_t;
    typedef enum logic [2:0] {Start, WaitAccept, WaitAsleep, WaitIdle, Drain, Finished} mode_t;

    op_t         op_kind [MaxOps];
    logic [3:0]  op_row  [MaxOps];
    logic [31:0] op_arg  [MaxOps];
    int          op_count;
    logic        file_bad;

    logic        req, we, sleep_req;
    logic [3:0]  addr;
    logic [15:0] din;

    mode_t       mode;
    int          pc;
    logic [31:0] idle_left;
    logic [2:0]  strobe_left;
    logic [15:0] memory [16];
    logic [15:0] written;

    sequencer dut (
        .clk, .rst_n, .req, .we, .addr, .din, .sleep_req,
        .addr_q, .din_q, .rwl_en, .wwl_en, .float_en, .precharge_b, .latch_en,
        .sleep, .hold, .ready, .asleep
    );

    // Any sequencer output at x or z after reset shows here
    assign unknown = ^{addr_q, din_q, rwl_en, wwl_en, float_en, precharge_b,
                       latch_en, sleep, hold, ready, asleep} === 1'bx;

    // Operations file
    // Lines are "write ROW HEX", "read ROW", "sleep", "wake" and "idle CYCLES";
    // '#' starts a comment. A bad line stops the run with an error message,
    // because a bench that silently skips steps would still print figures.
    initial begin
        string line, word;
        int fd, fields, row, value, number;

        op_count = 0;
        file_bad = 1'b0;
        number = 0;
        fd = $fopen(`OPS_FILE, "r");
        if (fd == 0) begin
            $display("ERROR: access_driver cannot open %s", `OPS_FILE);
            file_bad = 1'b1;
        end else begin
            while (!file_bad && $fgets(line, fd) > 0) begin
                number++;
                for (int i = 0; i < line.len(); i++)
                    if (line[i] == "#") begin
                        line = line.substr(0, i - 1);
                        break;
                    end
                word = "";
                row = -1;
                value = -1;
                fields = $sscanf(line, "%s %d %h", word, row, value);
                if (fields <= 0 || word == "") continue;

                if (op_count == MaxOps) begin
                    $display("ERROR: access_driver: %s has more than %0d operations", `OPS_FILE, MaxOps);
                    file_bad = 1'b1;
                end else if (word == "write" && fields == 3 && row >= 0 && row < 16 &&
                             value >= 0 && value <= 16'hffff) begin
                    op_kind[op_count] = OpWrite;
                    op_row[op_count] = row[3:0];
                    op_arg[op_count] = value;
                    op_count++;
                end else if (word == "read" && fields == 2 && row >= 0 && row < 16) begin
                    op_kind[op_count] = OpRead;
                    op_row[op_count] = row[3:0];
                    op_arg[op_count] = 0;
                    op_count++;
                end else if (word == "sleep" && fields == 1) begin
                    op_kind[op_count] = OpSleep;
                    op_count++;
                end else if (word == "wake" && fields == 1) begin
                    op_kind[op_count] = OpWake;
                    op_count++;
                end else if (word == "idle" && fields == 2 && row > 0) begin
                    op_kind[op_count] = OpIdle;
                    op_arg[op_count] = row;
                    op_count++;
                end else begin
                    $display("ERROR: access_driver: %s line %0d is not an operation: %s",
                             `OPS_FILE, number, line);
                    file_bad = 1'b1;
                end
            end
            $fclose(fd);
        end
        if (!file_bad && op_count == 0) begin
            $display("ERROR: access_driver: %s holds no operation", `OPS_FILE);
            file_bad = 1'b1;
        end
    end

    // Present operation index on the sequencer's inputs
    // Called on the edge where the previous operation completed, so that an
    // access can follow another with no idle phase between them.
    task automatic start(input int index);
        pc <= index;
        if (file_bad || index >= op_count) begin
            req <= 1'b0;
            mode <= Drain;
        end else begin
            case (op_kind[index])
                OpWrite: begin
                    req <= 1'b1;
                    we <= 1'b1;
                    addr <= op_row[index];
                    din <= op_arg[index][15:0];
                    mode <= WaitAccept;
                end
                OpRead: begin
                    req <= 1'b1;
                    we <= 1'b0;
                    addr <= op_row[index];
                    mode <= WaitAccept;
                end
                OpSleep: begin
                    req <= 1'b0;
                    sleep_req <= 1'b1;
                    mode <= WaitAsleep;
                end
                // The next request is held through the wake and taken on the
                // first edge with ready, as a tile would do.
                OpWake: begin
                    req <= 1'b0;
                    sleep_req <= 1'b0;
                    idle_left <= 1;
                    mode <= WaitIdle;
                end
                default: begin
                    req <= 1'b0;
                    idle_left <= op_arg[index];
                    mode <= WaitIdle;
                end
            endcase
        end
    endtask

    // Handshake with the sequencer
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req <= 1'b0;
            we <= 1'b0;
            addr <= '0;
            din <= '0;
            sleep_req <= 1'b0;
            mode <= Start;
            pc <= 0;
            idle_left <= '0;
            strobe_left <= '0;
            read_strobe <= 1'b0;
            write_strobe <= 1'b0;
            expected <= '0;
            written <= '0;
            done <= 1'b0;
        end else begin
            if (strobe_left != 0) begin
                strobe_left <= strobe_left - 3'd1;
                if (strobe_left == 3'd1) begin
                    read_strobe <= 1'b0;
                    write_strobe <= 1'b0;
                end
            end

            case (mode)
                Start: start(0);

                // ready and req both high at this edge: the P0 edge
                WaitAccept:
                    if (ready) begin
                        strobe_left <= 3'(StrobePhases);
                        if (we) begin
                            memory[addr] <= din;
                            written[addr] <= 1'b1;
                            write_strobe <= 1'b1;
                        end else if (written[addr]) begin
                            expected <= memory[addr];
                            read_strobe <= 1'b1;
                        end else begin
                            $display("note: access_driver: read of row %0d before any write is not checked", addr);
                        end
                        start(pc + 1);
                    end

                WaitAsleep:
                    if (asleep) start(pc + 1);

                // done once the last access or sleep entry has finished
                Drain:
                    if (ready || asleep) begin
                        done <= 1'b1;
                        mode <= Finished;
                    end

                WaitIdle:
                    if (idle_left <= 1) start(pc + 1);
                    else idle_left <= idle_left - 1;

                default: ;
            endcase
        end
    end

endmodule
