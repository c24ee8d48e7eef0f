// =============================================================================
// counter_tb.sv                      counter against the model's frame counts
// =============================================================================

`timescale 1ps / 1ps

module counter_tb;

  localparam int REPORTED_MISSES = 20;

  logic       spike = 1'b0;
  logic       frame = 1'b0;
  logic       rst_n = 1'b1;
  logic [9:0] count;
  logic       ovf;

  counter dut (
      .spike (spike),
      .frame (frame),
      .rst_n (rst_n),
      .count (count),
      .ovf   (ovf)
  );

  // ---------------------------------------------------------------------------
  // Stimulus file
  // ---------------------------------------------------------------------------

  string           path;
  string           line;
  string           kind;
  string           extra;
  integer          file;
  integer          line_number = 0;
  integer          fields;
  longint unsigned at;
  longint          first;
  longint          second;
  longint          third;

  int              declared = -1;
  int              checked = 0;
  int              failures = 0;
  int              carried = 0;
  int              moved;
  bit              ended = 1'b0;

  task automatic stop_on(input string reason);
    $fatal(1, "%s:%0d: %s", path, line_number, reason);
  endtask

  task automatic wait_until(input longint unsigned moment);
    if (moment < $time) stop_on("time runs backwards");
    if (moment > $time) #(moment - $time);
  endtask

  function automatic bit is_level(input longint value);
    return value == 0 || value == 1;
  endfunction

  // ---------------------------------------------------------------------------
  // Frame check
  // ---------------------------------------------------------------------------
  // Spikes on a frame's closing edge may be counted in the next frame. The
  // number that moved is carried into the next check, which must hold them,
  // so a pair of frames always sums to the model's total.

  task automatic check_frame(input longint expected_count, input longint expected_ovf,
                             input longint on_edge);
    bit miss;

    checked++;
    miss = $countbits({ovf, count}, 1'bx, 1'bz) != 0 || ovf !== expected_ovf[0];
    if (!miss) begin
      moved = int'(expected_count) + carried - int'(count);
      miss  = moved < 0 || moved > on_edge;
    end

    if (miss) begin
      failures++;
      if (failures <= REPORTED_MISSES) begin
        $display("miss at %0d ps: count %0d ovf %b, model %0d ovf %0d (%0d carried, %0d on edge)",
                 $time, count, ovf, expected_count, expected_ovf, carried, on_edge);
      end
      carried = 0;
    end else begin
      carried = moved;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open", path);

    while ($fgets(line, file)) begin
      line_number++;
      if (ended) stop_on("record after end");
      fields = $sscanf(line, "%s", kind);
      if (fields != 1 || kind.substr(0, 0) == "#") continue;

      if (kind == "checks") begin
        if ($sscanf(line, "%s %d %s", kind, first, extra) != 2 || first < 0 || declared >= 0)
          stop_on("bad checks record");
        declared = int'(first);

      end else if (kind == "spike" || kind == "frame" || kind == "rst_n") begin
        if ($sscanf(line, "%s %d %d %s", kind, at, first, extra) != 3 || !is_level(first))
          stop_on("bad drive record");
        wait_until(at);
        if (kind == "spike") begin
          spike = first[0];
        end else if (kind == "frame") begin
          frame = first[0];
        end else begin
          rst_n   = first[0];
          carried = 0;
        end

      end else if (kind == "check") begin
        if ($sscanf(line, "%s %d %d %d %d %s", kind, at, first, second, third, extra) != 5
            || first < 0 || first > 1023 || !is_level(second) || third < 0)
          stop_on("bad check record");
        if (declared < 0) stop_on("check before the checks record");
        wait_until(at);
        check_frame(first, second, third);

      end else if (kind == "end") begin
        ended = 1'b1;

      end else begin
        stop_on({"unknown record ", kind});
      end
    end
    $fclose(file);

    if (!ended) $fatal(1, "%s: no end record, the file is cut short", path);
    if (checked > declared) $fatal(1, "%s: %0d checks against %0d declared", path, checked, declared);

    // Frames that were declared but never reached count as failures.
    if (checked < declared) begin
      $display("%0d of %0d declared frames not checked", declared - checked, declared);
      failures += declared - checked;
    end
    if (checked == 0) begin
      $display("no frame checked");
      failures++;
    end

    $display("frames_checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
