// ==============================================================================
// block/switchbox_tb.v : loads bitstreams and checks the tile's paths
// ==============================================================================

`timescale 1ns / 1ps
module switchbox_tb;
  parameter TRACKS = 4;
  parameter MAX_PATHS = 256;

  localparam SIDES = 4;
  localparam LINES = SIDES * TRACKS;
  localparam ROWS = 2 * TRACKS;

  // Frame and check timing, in ns
  localparam real SETUP = 2.0;
  localparam real STROBE = 4.0;
  localparam real HOLD = 2.0;
  localparam real SETTLE = 5.0;

  reg  [LINES-1:0] incoming;
  wire [LINES-1:0] outgoing;
  reg  [ROWS-1:0]  frame_data;
  reg  [SIDES-1:0] frame_strobe;

  switchbox dut (
    .N_IN (incoming[0*TRACKS +: TRACKS]), .N_OUT(outgoing[0*TRACKS +: TRACKS]),
    .E_IN (incoming[1*TRACKS +: TRACKS]), .E_OUT(outgoing[1*TRACKS +: TRACKS]),
    .S_IN (incoming[2*TRACKS +: TRACKS]), .S_OUT(outgoing[2*TRACKS +: TRACKS]),
    .W_IN (incoming[3*TRACKS +: TRACKS]), .W_OUT(outgoing[3*TRACKS +: TRACKS]),
    .FRAME_DATA(frame_data), .FRAME_STROBE(frame_strobe));

  // Last change of each outgoing line
  real changed [0:LINES-1];
  genvar watched;
  generate
    for (watched = 0; watched < LINES; watched = watched + 1) begin : watch
      initial changed[watched] = -1.0;
      always @(outgoing[watched]) changed[watched] = $realtime;
    end
  endgenerate

  integer seed, vectors, errors, checks, bitstreams, total_paths, frames, paths;
  integer source [0:MAX_PATHS-1];
  integer target [0:MAX_PATHS-1];
  string  bitstream;

  task automatic fail(input string message);
    begin
      errors = errors + 1;
      $display("error bitstream=%s %s", bitstream, message);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Frames
  // ----------------------------------------------------------------------------

  task automatic write_frame(input integer column, input [ROWS-1:0] data);
    begin
      frame_data = data;
      #(SETUP) frame_strobe[column] = 1'b1;
      #(STROBE) frame_strobe[column] = 1'b0;
      #(HOLD);
    end
  endtask

  task automatic read_frame(input string line);
    integer column, count, position;
    string bits;
    reg [ROWS-1:0] data;
    begin
      count = $sscanf(line, "frame %d %s", column, bits);
      if (count != 2 || column < 0 || column >= SIDES || bits.len() != ROWS)
        fail($sformatf("unreadable frame: %s", line));
      else begin
        data = 0;
        for (position = 0; position < ROWS; position = position + 1)
          case (bits[position])
            "0": data[ROWS-1-position] = 1'b0;
            "1": data[ROWS-1-position] = 1'b1;
            default: count = 0;
          endcase
        if (count == 0)
          fail($sformatf("unreadable frame: %s", line));
        else begin
          write_frame(column, data);
          frames = frames + 1;
        end
      end
    end
  endtask

  task automatic read_path(input string line);
    integer from, to, count;
    begin
      count = $sscanf(line, "path %d %d", from, to);
      if (count != 2 || from < 0 || from >= LINES || to < 0 || to >= LINES || paths >= MAX_PATHS)
        fail($sformatf("unreadable path: %s", line));
      else begin
        source[paths] = from;
        target[paths] = to;
        paths = paths + 1;
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  task automatic check_values;
    integer vector, line, number;
    reg [31:0] draw;
    begin
      for (vector = 0; vector < vectors; vector = vector + 1) begin
        for (line = 0; line < LINES; line = line + 1) begin
          draw = $random(seed);
          incoming[line] = draw[0];
        end
        #(SETTLE);
        for (line = 0; line < LINES; line = line + 1)
          if (outgoing[line] !== 1'b0 && outgoing[line] !== 1'b1)
            fail($sformatf("undefined out=%0d vector=%0d value=%b", line, vector, outgoing[line]));
        for (number = 0; number < paths; number = number + 1) begin
          checks = checks + 1;
          if (outgoing[target[number]] !== incoming[source[number]])
            fail($sformatf("mismatch in=%0d out=%0d vector=%0d expected=%b got=%b", source[number],
                           target[number], vector, incoming[source[number]], outgoing[target[number]]));
        end
      end
    end
  endtask

  // Time from an input edge to the output's last change
  task automatic measure_edge(input integer number, input reg level, output real delay);
    real start;
    begin
      start = $realtime;
      incoming[source[number]] = level;
      #(SETTLE);
      delay = changed[target[number]] - start;
      if (outgoing[target[number]] !== level || changed[target[number]] < start)
        fail($sformatf("no edge in=%0d out=%0d level=%b", source[number], target[number], level));
    end
  endtask

  task automatic measure_delays;
    integer number;
    real rise, fall;
    begin
      for (number = 0; number < paths; number = number + 1) begin
        incoming[source[number]] = 1'b0;
        #(SETTLE);
        measure_edge(number, 1'b1, rise);
        measure_edge(number, 1'b0, fall);
        $display("delay bitstream=%s in=%0d out=%0d rise=%.3f fall=%.3f", bitstream, source[number], target[number],
                 rise, fall);
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // Programs
  // ----------------------------------------------------------------------------

  task automatic run_bitstream(input string name);
    integer file, count;
    string line, word;
    begin
      bitstream = name;
      frames = 0;
      paths = 0;
      file = $fopen(name, "r");
      if (file == 0)
        fail("cannot open the bitstream");
      else begin
        while ($fgets(line, file)) begin
          word = "";
          count = $sscanf(line, "%s", word);
          if (count < 1 || word.substr(0, 1) == "//")
            ;
          else if (word == "frame")
            read_frame(line);
          else if (word == "path")
            read_path(line);
          else
            fail($sformatf("unreadable line: %s", line));
        end
        $fclose(file);
        if (frames == 0)
          fail("no frame");
        if (paths == 0)
          fail("no path");
        check_values;
        measure_delays;
        bitstreams = bitstreams + 1;
        total_paths = total_paths + paths;
      end
    end
  endtask

  initial begin : main
    integer list, count;
    string list_name, line, word;

    incoming = 0;
    frame_data = 0;
    frame_strobe = 0;
    errors = 0;
    checks = 0;
    bitstreams = 0;
    total_paths = 0;
    bitstream = "-";
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("vectors=%d", vectors))
      vectors = 32;

    if (!$value$plusargs("list=%s", list_name))
      fail("no +list=FILE of bitstreams");
    else begin
      list = $fopen(list_name, "r");
      if (list == 0)
        fail($sformatf("cannot open the list %s", list_name));
      else begin
        while ($fgets(line, list)) begin
          word = "";
          count = $sscanf(line, "%s", word);
          if (count == 1 && word.substr(0, 1) != "//")
            run_bitstream(word);
        end
        $fclose(list);
      end
    end
    bitstream = "-";
    if (bitstreams == 0)
      fail("no bitstream was run");
    $display("result bitstreams=%0d paths=%0d vectors=%0d checks=%0d errors=%0d", bitstreams, total_paths, vectors,
             checks, errors);
    $finish(0);
  end
endmodule
