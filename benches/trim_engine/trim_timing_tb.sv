// One trim of the engine against a settled rail, printed clock by clock for the datasheet's timing diagram.
`timescale 1ns/1ps

module trim_timing_tb;

  localparam real        PERIOD  = 100.0;
  localparam real        GAP     = 20.0;       // ns after the rising edge at which the driving logic moves
  localparam logic [4:0] ANSWER  = 5'b10110;   // highest code whose rail is not above the trip point
  localparam logic [4:0] STORED  = 5'b10000;   // untrimmed code of a blank store
  localparam real        CMP_DELAY = 150.0;    // ns from a code change to CMPOUT

  logic       clk = 1'b0;
  logic       rstn = 1'b0;
  logic       start = 1'b0;
  logic       cmpout = 1'b0;
  logic [4:0] trim;
  logic       cmpen;
  logic       done;
  logic [4:0] code;

  ridvane_trim dut (
    .CLK(clk), .RSTN(rstn), .START(start), .CMPOUT(cmpout), .STORED(STORED),
    .TRIM(trim), .CMPEN(cmpen), .DONE(done), .CODE(code)
  );

  // COMPARATOR ON A SETTLED RAIL
  // High when the trial code is above the answer, low while disabled.
  always @(trim or cmpen) begin
    logic above;
    above = cmpen && (trim > ANSWER);
    #(CMP_DELAY) cmpout = above;
  end

  // CLOCK AND RECORD
  // Each line is the clock count after START's edge and the level of every pin after that edge.
  int clock_count = -4;

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    #1;
    $display("clock %0d start %b cmpen %b trim %05b cmpout %b done %b code %05b", clock_count, start, cmpen, trim,
             cmpout, done, code);
    clock_count++;
  end

  initial begin
    repeat (2) @(posedge clk);
    #(GAP) rstn = 1'b1;
    repeat (2) @(posedge clk);
    #(GAP) start = 1'b1;
    @(posedge clk);
    #(GAP) start = 1'b0;
    wait (done === 1'b1);
    repeat (8) @(posedge clk);
    #2;
    $display("end");
    $finish;
  end

endmodule
