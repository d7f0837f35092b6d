// Real-number model of the sram16x16 macro.
//
// Each bit of a read is timed by the read path's own equation: the row line
// and the precharge release, then the read bit line falling from vdd to the
// sense trip point at the read current of one cell, then the sense, latch and
// dout stages. Writes, the row float and restore, sleep, retention and the
// wake of the periphery supply are timed state changes. dout is x wherever the
// transistors would not give a settled, known word, so that a checking bench
// sees a misused or unfinished access rather than plausible data.
`timescale 1ns / 1ps

module sram16x16_model #(
    // read path
    parameter real DecodeNs       = 34.5,   // address to the new row selected
    parameter real WordLineNs     = 13.0,   // rwl_en to rwl at 90% of vdd
    parameter real ReleaseNs      = 3.0,    // precharge_b to the precharge device off
    parameter real RblCapFf       = 25.0,   // read bit line, wire and devices
    parameter real ReadCurrentNa  = 200.0,  // effective discharge current of one cell at ReadSupplyV
    parameter real ReadSupplyV    = 0.6,
    parameter real ReadDecadeV    = 0.1,    // supply step for ten times the read current
    parameter real SenseTrip      = 0.7,    // sense trip point as a share of vdd
    parameter real SenseNs        = 25.0,   // rbl at the trip point to dout settled
    parameter real LatchNs        = 10.0,   // latch_en to dout settled on an undischarged bit line

    // write
    parameter real FlipNs         = 60.0,   // wwl_en with the row floating to the row flipped
    parameter real RestoreNs      = 20.0,   // float_en low to the row settled on its restored supply

    // supplies
    parameter real HeaderOhm      = 2000.0, // periphery header on
    parameter real PeripheryCapPf = 6.0,    // vddp to ground
    parameter real HeaderTurnOnNs = 100.0,  // sleep low to the header gate at half swing
    parameter real RetentionMinV  = 0.39,
    parameter real OperateMinV    = 0.57
) (
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        rwl_en, wwl_en, float_en, precharge_b, latch_en,
    input  logic        sleep, hold,
    input  real         vdd,          // array supply, volts
    output logic [15:0] dout
);

    localparam realtime Never = 1.0e18;
    localparam logic [15:0] Unknown = 16'bx;

    logic [15:0] memory [16];

    // read state
    logic        evaluating;
    logic [3:0]  read_row;
    logic [15:0] read_word;
    logic [15:0] read_lost;
    realtime     trip_time;
    realtime     latch_time;
    logic [15:0] latched;

    // write state
    logic        writing, flipped;
    logic [3:0]  write_row;
    realtime     flip_time, restore_time;

    // event times
    realtime     addr_time, din_time, rwl_time, wwl_time, float_time, wake_time;

    event        tick;

    // Read equation
    // The word line must be up and the precharge off before rbl moves; the cell
    // then takes C_rbl (vdd - v_trip) / I_read to pull rbl to the sense trip point.
    function automatic realtime discharge_ns(input real supply);
        real current;
        current = ReadCurrentNa * 1.0e-9 * 10.0 ** ((supply - ReadSupplyV) / ReadDecadeV);
        return RblCapFf * 1.0e-15 * supply * (1.0 - SenseTrip) / current * 1.0e9;
    endfunction

    function automatic realtime row_ready();
        realtime ready;
        ready = addr_time + DecodeNs;
        if (rwl_time + WordLineNs > ready) ready = rwl_time + WordLineNs;
        return ready;
    endfunction

    function automatic realtime periphery_ready();
        return wake_time + HeaderTurnOnNs + HeaderOhm * PeripheryCapPf * 1.0e-3 * $ln(10.0);
    endfunction

    function automatic logic periphery_up();
        return sleep === 1'b0 && $realtime >= periphery_ready();
    endfunction

    // The wait is rounded up to the next picosecond, since a tick that lands a
    // fraction early would find the state unchanged and never come again.
    task automatic schedule(input realtime at);
        if (at > $realtime && at < Never)
            fork
                #($ceil((at - $realtime) * 1000.0) / 1000.0 + 0.001) -> tick;
            join_none
    endtask

    task automatic lose_all();
        for (int row = 0; row < 16; row++) memory[row] = Unknown;
    endtask

    // Unknown tests use the reduction XOR, because Icarus 13 gives $isunknown
    // of a concatenation as 1 even when every bit is known.
    task automatic lose_row(input logic [3:0] row);
        if (^row === 1'bx) lose_all();
        else memory[row] = Unknown;
    endtask

    // Column value seen through the sense stage: 1 while rbl is high
    function automatic logic [15:0] column();
        logic [15:0] value;
        if (precharge_b === 1'b0) return 16'hffff;
        if (precharge_b !== 1'b1) return Unknown;
        if (!evaluating) return 16'hffff;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            if (read_lost[bit_index]) value[bit_index] = 1'bx;
            else if (read_word[bit_index] === 1'b1) value[bit_index] = 1'b1;
            else if (read_word[bit_index] === 1'b0)
                value[bit_index] = $realtime >= trip_time + SenseNs ? 1'b0 : 1'bx;
            else value[bit_index] = 1'bx;
        end
        return value;
    endfunction

    function automatic logic [15:0] latch_out();
        if (latch_en === 1'b1) return $realtime >= latch_time + LatchNs ? column() : Unknown;
        if (latch_en === 1'b0) return latched;
        return Unknown;
    endfunction

    initial begin
        lose_all();
        evaluating = 1'b0;
        read_row = '0;
        read_word = Unknown;
        read_lost = '0;
        trip_time = Never;
        latch_time = Never;
        latched = Unknown;
        writing = 1'b0;
        flipped = 1'b0;
        write_row = '0;
        flip_time = Never;
        restore_time = 0.0;
        addr_time = 0.0;
        din_time = 0.0;
        rwl_time = 0.0;
        wwl_time = 0.0;
        float_time = 0.0;
        wake_time = 0.0;
    end

    // Input event times
    // A reset moves the address in the same step as it drops wwl_en and raises
    // hold. We wait for the rest of that step, so that a row clamped by hold is
    // not taken for a row written under a moving address.
    always @(addr) begin
        addr_time = $realtime;
        if (evaluating && $realtime < trip_time) read_lost = 16'hffff;
        #0;
        if (writing && hold !== 1'b1) begin
            lose_row(write_row);
            lose_row(addr);
            write_row = addr;
            flipped = 1'b0;
        end
        -> tick;
    end

    always @(din) begin
        din_time = $realtime;
        if (writing) begin
            lose_row(write_row);
            flipped = 1'b0;
        end
        -> tick;
    end

    always @(rwl_en) begin
        if (rwl_en === 1'b1) rwl_time = $realtime;
        else if (evaluating && $realtime < trip_time) read_lost = 16'hffff;
        -> tick;
    end

    always @(float_en) begin
        if (float_en === 1'b1) float_time = $realtime;
        if (writing && float_en !== 1'b1) begin
            if (flipped && float_en === 1'b0) restore_time = $realtime + RestoreNs;
            else begin
                lose_row(write_row);
                writing = 1'b0;
            end
        end
        -> tick;
    end

    // Read bit line evaluation
    always @(precharge_b) begin
        if (precharge_b === 1'b1 && rwl_en === 1'b1 && ^addr !== 1'bx) begin
            realtime start;
            evaluating = 1'b1;
            read_row = addr;
            read_word = memory[addr];
            read_lost = '0;
            start = $realtime + ReleaseNs;
            if (row_ready() > start) start = row_ready();
            trip_time = start + discharge_ns(vdd);
            schedule(trip_time + SenseNs);
        end else if (precharge_b === 1'b1 && rwl_en === 1'b0) begin
            evaluating = 1'b0;
        end else if (precharge_b === 1'b1) begin
            evaluating = 1'b1;
            read_lost = 16'hffff;
        end else begin
            evaluating = 1'b0;
            read_lost = '0;
        end
        -> tick;
    end

    // Output latch
    always @(latch_en) begin
        if (latch_en === 1'b1) begin
            latch_time = $realtime;
            schedule(latch_time + LatchNs);
        end else if (latch_en === 1'b0) begin
            latched = $realtime >= latch_time + LatchNs ? column() : Unknown;
        end else begin
            latched = Unknown;
        end
        -> tick;
    end

    // Write through the floating row supply
    always @(wwl_en) begin
        if (wwl_en === 1'b1) begin
            wwl_time = $realtime;
            writing = 1'b1;
            flipped = 1'b0;
            write_row = addr;
            lose_row(addr);
        end else if (writing) begin
            if (!flipped || float_en !== 1'b0 || $realtime < restore_time || wwl_en !== 1'b0)
                lose_row(write_row);
            writing = 1'b0;
        end else if (wwl_en !== 1'b0) begin
            lose_row(addr);
        end
        -> tick;
    end

    // Periphery supply
    always @(sleep) begin
        if (sleep === 1'b0) begin
            wake_time = $realtime;
            schedule(periphery_ready());
        end else begin
            wake_time = Never;
        end
        -> tick;
    end

    always @(hold) -> tick;

    // Retention
    always @(vdd) begin
        if (vdd < RetentionMinV) lose_all();
        -> tick;
    end

    // Settle and drive dout
    // Every input event and every scheduled tick lands here. The word is
    // recomputed from the state and the present time, so extra ticks are harmless.
    always @(tick) begin
        realtime flip_at;

        // Unclamped rows on a collapsed periphery supply, or enables that the
        // sequencer never gives, can disturb the cells.
        if (hold !== 1'b1 && !periphery_up()) lose_all();
        if (hold === 1'b0) begin
            if (^{wwl_en, float_en} === 1'bx || (wwl_en === 1'b1 && rwl_en !== 1'b0)) lose_row(addr);
            if (rwl_en === 1'bx && evaluating) read_lost = 16'hffff;
            if (writing && vdd < OperateMinV) lose_row(write_row);
        end

        if (writing && !flipped && float_en === 1'b1 && wwl_en === 1'b1 && hold === 1'b0) begin
            flip_at = addr_time + DecodeNs;
            if (din_time > flip_at) flip_at = din_time;
            if (float_time > flip_at) flip_at = float_time;
            if (wwl_time > flip_at) flip_at = wwl_time;
            flip_at = flip_at + FlipNs;
            if ($realtime >= flip_at) begin
                memory[write_row] = din;
                flipped = 1'b1;
            end else begin
                schedule(flip_at);
            end
        end

        if (hold === 1'b1) dout = '0;
        else if (hold !== 1'b0 || !periphery_up() || vdd < OperateMinV) dout = Unknown;
        else dout = latch_out();
    end

endmodule
