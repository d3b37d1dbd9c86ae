// cal_sar reset test
`timescale 1ps / 1ps

module cal_sar_reset_tb;

  localparam int PERIOD = 31250;
  localparam int EIGHTH = PERIOD / 8;
  localparam int CASES = 16;
  localparam int END_PERIODS = 170;

  logic clk = 1'b0;
  logic cmp = 1'b0;
  logic [CASES-1:0] rst_n;
  logic [CASES-1:0] en;
  logic [CASES-1:0] load;
  logic [5:0] code_in[CASES];
  logic [CASES-1:0] acted = '0;
  logic [12:0] outputs[CASES];

  logic [12:0] word;
  int unknown = 0;
  int checks = 0;

  always #(PERIOD / 2) clk = ~clk;

  // comparator decisions from a fixed LFSR, changed away from the rising edges
  logic [15:0] lfsr = 16'hace1;
  always @(negedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmp  <= lfsr[0];
  end

  // cases 0 to 7 hold EN low through the first reset, cases 8 to 15 hold it high
  // Odd cases wake with LOAD high first and even ones with it low, and each case wakes in the other
  // mode after the third reset. CODE_IN covers both ends of the range.
  for (genvar index = 0; index < CASES; index++) begin : dut
    localparam int PHASE = index % 8;
    localparam bit EN_HIGH = index >= 8;
    localparam bit LOAD_FIRST = index % 2;
    localparam logic [5:0] CODE_IN = 6'((index * 21) % 64);

    cal_sar core (
        .clk    (clk),
        .rst_n  (rst_n[index]),
        .en     (en[index]),
        .cmp    (cmp),
        .load   (load[index]),
        .code_in(code_in[index]),
        .code   (outputs[index][12:7]),
        .done   (outputs[index][6]),
        .aen    (outputs[index][5]),
        .rep_rst(outputs[index][4]),
        .rep_ofs(outputs[index][3]),
        .rep_int(outputs[index][2]),
        .cmp_smp(outputs[index][1]),
        .cmp_clk(outputs[index][0])
    );

    // RST_N starts unknown, so that its first fall is an edge
    initial begin
      rst_n[index] = 1'bx;
      en[index] = EN_HIGH;
      load[index] = LOAD_FIRST;
      code_in[index] = CODE_IN;

      // first reset and its release, at different phases of the clock
      #(3 * PERIOD + PHASE * EIGHTH - $time) rst_n[index] = 1'b0;
      #1000 acted[index] = 1'b1;
      #(6 * PERIOD + ((3 * PHASE + 1) % 8) * EIGHTH - $time) rst_n[index] = 1'b1;
      if (!EN_HIGH) #(9 * PERIOD + PHASE * EIGHTH - $time) en[index] = 1'b1;

      // LOAD and CODE_IN changed while EN is high, which the wake ignores
      #(30 * PERIOD + PHASE * EIGHTH - $time) load[index] = !LOAD_FIRST;
      code_in[index] = ~CODE_IN;
      #(34 * PERIOD + PHASE * EIGHTH - $time) load[index] = LOAD_FIRST;
      code_in[index] = CODE_IN;

      // reset during a search with EN high, released at another phase
      #(40 * PERIOD + PHASE * EIGHTH - $time) rst_n[index] = 1'b0;
      #(42 * PERIOD + ((5 * PHASE + 3) % 8) * EIGHTH - $time) rst_n[index] = 1'b1;

      // reset with EN low after DONE, then a new search
      #(100 * PERIOD + PHASE * EIGHTH - $time) en[index] = 1'b0;
      #(101 * PERIOD - $time) rst_n[index] = 1'b0;
      load[index] = !LOAD_FIRST;
      #(103 * PERIOD - $time) rst_n[index] = 1'b1;
      #(105 * PERIOD + ((PHASE + 2) % 8) * EIGHTH - $time) en[index] = 1'b1;
  end
  end

  // count unknown output bits every nanosecond once each case's reset has acted
  initial begin
    while ($time < END_PERIODS * PERIOD) begin
      #1000;
      for (int index = 0; index < CASES; index++) begin
        if (acted[index]) begin
          // Icarus misreads a bit select of an array word with two variable indices, so copy the word
          word = outputs[index];
          checks++;
          for (int bit_index = 0; bit_index < 13; bit_index++) begin
            if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1) begin
              if (unknown < 10)
                $display("unknown output bit %0d of case %0d at %0t ps", bit_index, index, $time);
              unknown++;
            end
          end
        end
      end
    end

    // every case must have finished its last search
    for (int index = 0; index < CASES; index++) begin
      if (outputs[index][6] !== 1'b1) $display("case %0d has no DONE at the end", index);
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
