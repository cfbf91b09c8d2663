`timescale 1ns/1ps

module trim_engine_reset_tb;

  localparam int  ENGINES = 6;
  localparam real PERIOD  = 100.0;

  // Engine index 3 * s + c has START at level s and CMPOUT at level c, with levels 0, 1 and X. START comes
  // from logic clocked by CLK and must be known once RSTN is high, so it takes 0 and 1 only; CMPOUT is
  // asynchronous and keeps its X cases.
  localparam logic [2:0] LEVELS = 3'bx10;
  localparam logic [29:0] STORED_CODES = {5'b01011, 5'b00000, 5'b11111, 5'b10001, 5'b01111, 5'b00110};

  logic                     clk = 1'b0;
  logic                     rstn = 1'bx;
  logic [ENGINES-1:0]       start;
  logic [ENGINES-1:0]       cmpout;
  logic [5*ENGINES-1:0]     stored = STORED_CODES;
  wire  [5*ENGINES-1:0]     trim;
  wire  [ENGINES-1:0]       cmpen;
  wire  [ENGINES-1:0]       done;
  wire  [5*ENGINES-1:0]     code;

  for (genvar index = 0; index < ENGINES; index++) begin : engine
    initial begin
      start[index] = LEVELS[index / 3];
      cmpout[index] = LEVELS[index % 3];
    end

    ridvane_trim dut (
      .CLK(clk), .RSTN(rstn), .START(start[index]), .CMPOUT(cmpout[index]),
      .STORED(stored[5*index +: 5]), .TRIM(trim[5*index +: 5]), .CMPEN(cmpen[index]), .DONE(done[index]),
      .CODE(code[5*index +: 5])
    );
  end

  int unknowns = 0;
  int printed = 0;

  // Every output bit that is X or Z counts, and so does every bit of TRIM off STORED, a high CMPEN or DONE, and
  // START unknown while RSTN is high.
  task automatic check(input string moment);
    for (int index = 0; index < ENGINES; index++) begin
      int bad;
      logic [4:0] own_trim = trim[5*index +: 5];
      logic [4:0] own_stored = stored[5*index +: 5];
      logic [4:0] own_code = code[5*index +: 5];
      bad = $countbits(own_trim, 1'bx, 1'bz) + $countbits(own_code, 1'bx, 1'bz)
          + $countbits({cmpen[index], done[index]}, 1'bx, 1'bz);
      for (int position = 0; position < 5; position++)
        if (own_trim[position] !== own_stored[position] && own_trim[position] !== 1'bx
            && own_trim[position] !== 1'bz)
          bad++;
      if (cmpen[index] === 1'b1) bad++;
      if (done[index] === 1'b1) bad++;
      if (rstn === 1'b1 && $isunknown(start[index])) bad++;
      if (bad > 0) begin
        unknowns += bad;
        if (printed < 20) begin
          $display("FAIL %s, START %b CMPOUT %b: TRIM %b STORED %b CMPEN %b DONE %b CODE %b", moment,
                   start[index], cmpout[index], own_trim, own_stored, cmpen[index], done[index], own_code);
          printed++;
        end
      end
    end
  endtask

  initial begin
    #5 rstn = 1'b0;
    #5 check("in reset before any clock");

    // clocks while reset is held
    #10;
    repeat (4) begin
      #(PERIOD / 2) clk = 1'b1;
      #1 check("in reset with the clock running");
      #(PERIOD / 2 - 1) clk = 1'b0;
    end

    // release between edges, as the driving logic does, with every input still held
    #20 rstn = 1'b1;
    repeat (40) begin
      #(PERIOD / 2 - 20) clk = 1'b1;
      #1 check("after reset");
      #(PERIOD / 2 - 1) clk = 1'b0;
      #20;
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
