// Model of the macro driven by the bench driver and sequencer, as the ngspice benches drive the transistors.
`timescale 1ns / 1ps

module model_bench #(
    parameter real Supply         = 0.6,
    parameter real DecodeNs       = 34.5,
    parameter real WordLineNs     = 13.0,
    parameter real ReleaseNs      = 3.0,
    parameter real RblCapFf       = 25.0,
    parameter real ReadCurrentNa  = 200.0,
    parameter real ReadSupplyV    = 0.6,
    parameter real ReadDecadeV    = 0.1,
    parameter real SenseTrip      = 0.7,
    parameter real SenseNs        = 25.0,
    parameter real LatchNs        = 10.0,
    parameter real HeaderOhm      = 2000.0,
    parameter real PeripheryCapPf = 6.0,
    parameter real HeaderTurnOnNs = 100.0,
    parameter real FlipNs         = 60.0,
    parameter real RestoreNs      = 20.0,
    parameter real RetentionMinV  = 0.39,
    parameter real OperateMinV    = 0.57,
    parameter real StopNs         = 20000.0
);

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  addr;
    logic [15:0] din, dout, expected;
    logic        rwl_en, wwl_en, float_en, precharge_b, latch_en, sleep, hold;
    logic        ready, asleep, read_strobe, write_strobe, unknown, done;
    real         vdd = Supply;

    // clock and reset as in the macro rig
    initial begin
        #31.25;
        forever #31.25 clk = ~clk;
    end
    initial #100 rst_n = 1'b1;

    access_driver driver (
        .clk, .rst_n,
        .addr_q(addr), .din_q(din), .rwl_en, .wwl_en, .float_en, .precharge_b, .latch_en, .sleep, .hold,
        .ready, .asleep, .read_strobe, .write_strobe, .expected, .unknown, .done
    );

    sram16x16_model #(
        .DecodeNs(DecodeNs), .WordLineNs(WordLineNs), .ReleaseNs(ReleaseNs), .RblCapFf(RblCapFf),
        .ReadCurrentNa(ReadCurrentNa), .ReadSupplyV(ReadSupplyV), .ReadDecadeV(ReadDecadeV),
        .SenseTrip(SenseTrip), .SenseNs(SenseNs), .LatchNs(LatchNs), .HeaderOhm(HeaderOhm),
        .PeripheryCapPf(PeripheryCapPf), .HeaderTurnOnNs(HeaderTurnOnNs), .FlipNs(FlipNs),
        .RestoreNs(RestoreNs), .RetentionMinV(RetentionMinV), .OperateMinV(OperateMinV)
    ) dut (
        .addr, .din, .rwl_en, .wwl_en, .float_en, .precharge_b, .latch_en, .sleep, .hold, .vdd, .dout
    );

    // Access of each read
    // From the P0 edge, where the driver raises read_strobe, to the last change of dout;
    // the word must be known and right when the strobe falls. The last read is the one
    // compared with the transistors.
    realtime start, last_change, access;
    int reads = 0, bit_errors = 0, unknown_seen = 0;

    always @(dout) last_change = $realtime;

    logic reading = 1'b0;

    always @(posedge read_strobe) begin
        start = $realtime;
        reading = 1'b1;
    end

    always @(negedge read_strobe) if (reading) begin
        reading = 1'b0;
        reads++;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (dout[bit_index] !== expected[bit_index]) bit_errors++;
        if (last_change < start) last_change = start;
        access = last_change - start;
    end

    always @(posedge clk) if (rst_n && unknown) unknown_seen++;

    initial begin
        access = 0.0;
        wait (done === 1'b1);
        #1;
        $display("reads = %0d", reads);
        $display("bit_errors = %0d", bit_errors);
        $display("unknown_controls = %0d", unknown_seen);
        $display("t_access_ns = %.3f", access);
        $finish;
    end

    initial begin
        #(StopNs);
        $display("error: model_bench: the operations did not finish within %.0f ns", StopNs);
        $fatal(1);
    end

endmodule
