// Access and sleep sequencer of sram16x16, in the always-on 1.8 V domain.
//
// Each access takes eight tile clock periods (P0 to P7) from the edge that
// takes the request, and the macro enables follow a fixed phase table. The read
// word line and the row float are launched on the falling edge, half a phase
// ahead of the precharge release and of the write word line's fall. A sleep
// request taken in idle raises hold, then sleep, then asleep, after which the
// tile may lower the supply; when sleep_req falls we clear sleep and asleep and
// keep hold for ten phases while the periphery supply returns. Reset leaves the
// macro asleep, so a wake follows every reset.
`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        sleep_req,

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
    output logic        asleep
);

    localparam int AccessPhases = 8;
    localparam int WakePhases = 10;

    typedef enum logic [2:0] {
        Idle,
        Access,
        EnterHold,
        EnterSleep,
        Asleep,
        Wake
    } state_t;

    state_t     state, state_next;
    logic [3:0] phase, phase_next;
    logic       write, write_next;
    logic       accepting, take_access, take_sleep;

    // Handshake
    // ready is registered from the same condition, so accepting equals ready.
    // It is also high in P7, where every enable is back at rest, so that the
    // next P0 follows directly and back-to-back accesses run at 2 MHz.
    assign accepting   = (state == Idle) ||
                         (state == Access && phase == 4'(AccessPhases - 1));
    assign take_access = accepting && req;
    assign take_sleep  = accepting && !req && sleep_req;

    // Next state
    always_comb begin
        state_next = state;
        phase_next = phase;
        write_next = write;

        if (take_access) begin
            state_next = Access;
            phase_next = '0;
            write_next = we;
        end else if (take_sleep) begin
            state_next = EnterHold;
            phase_next = '0;
        end else begin
            case (state)
                Idle: ;
                Access:
                    if (phase == 4'(AccessPhases - 1)) state_next = Idle;
                    else phase_next = phase + 4'd1;
                EnterHold:  state_next = EnterSleep;
                EnterSleep: state_next = Asleep;
                Asleep:
                    if (!sleep_req) begin
                        state_next = Wake;
                        phase_next = '0;
                    end
                Wake:
                    if (phase == 4'(WakePhases - 1)) state_next = Idle;
                    else phase_next = phase + 4'd1;
                default: state_next = Asleep;
            endcase
        end
    end

    // State and outputs
    // Every output but rwl_en and float_en is decoded from the next state and
    // registered here, so the macro sees clean flop outputs and the phase table
    // reads directly below. Those two belong to the falling-edge block alone,
    // reset included, because a variable of an always_ff may have one writer.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= Asleep;
            phase       <= '0;
            write       <= 1'b0;
            addr_q      <= '0;
            din_q       <= '0;
            wwl_en      <= 1'b0;
            precharge_b <= 1'b0;
            latch_en    <= 1'b0;
            sleep       <= 1'b1;
            hold        <= 1'b1;
            ready       <= 1'b0;
            asleep      <= 1'b1;
        end else begin
            state <= state_next;
            phase <= phase_next;
            write <= write_next;

            if (take_access) begin
                addr_q <= addr;
                if (we) din_q <= din;
            end

            // Read: P1 to P3 latch, P1 to P4 precharge off
            latch_en    <= state_next == Access && !write_next &&
                           phase_next >= 4'd1 && phase_next <= 4'd3;
            precharge_b <= state_next == Access && !write_next &&
                           phase_next >= 4'd1 && phase_next <= 4'd4;

            // Write: P1 to P3 write word line
            wwl_en      <= state_next == Access && write_next &&
                           phase_next >= 4'd1 && phase_next <= 4'd3;

            // Sleep and wake
            hold   <= state_next == EnterHold || state_next == EnterSleep ||
                      state_next == Asleep || state_next == Wake;
            sleep  <= state_next == EnterSleep || state_next == Asleep;
            asleep <= state_next == Asleep;

            ready  <= state_next == Idle ||
                      (state_next == Access && phase_next == 4'(AccessPhases - 1));
        end
    end

    // Read word line and row float on the falling edge
    // The read word line is up from mid P0 to mid P3. The previous row may still
    // be selected when it rises, which is harmless because precharge holds every
    // read bit line until P1. The row float runs from mid P0 to mid P2, so that
    // the row supply is restored a phase and a half before the write word line
    // falls; the old row floating briefly at the start draws nothing.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rwl_en   <= 1'b0;
            float_en <= 1'b0;
        end else begin
            rwl_en   <= state == Access && !write && phase <= 4'd2;
            float_en <= state == Access && write && phase <= 4'd1;
        end
    end

endmodule
