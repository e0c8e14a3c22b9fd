// Timed real-number model of the poise_rf register file macro.
`timescale 1ns / 1ps

module poise_rf #(
  parameter CORNER_FILE = ""   // overridden by +poise_rf_corner=FILE
) (
`ifdef USE_POWER_PINS
  inout  wire        vpwr,
  inout  wire        vgnd,
`endif
  input  wire        clk,
  input  wire [3:0]  raddr_a,
  input  wire [3:0]  raddr_b,
  input  wire [3:0]  waddr,
  input  wire [15:0] wdata,
  input  wire        wen,
  input  wire        train,
  output wire [15:0] rdata_a,
  output wire [15:0] rdata_b,
  output wire [3:0]  sae_code,
  output wire        ready,
  output wire        failed
);

  // CORNER PARAMETERS
  localparam real NOT_GIVEN = -1.0e30;
  real delay_a [0:15];        // clk to sense enable at each code, port A (ns)
  real delay_b [0:15];
  real split_one [0:15];      // bitline split at each code's sense enable, stored one (mV)
  real split_zero [0:15];     // the same for a stored zero
  reg  split_curve;           // split from the curves, not from wordline_ns and slew
  real wordline_a;            // clk to read wordline at 50% (ns), straight-line split only
  real wordline_b;
  real slew;                  // bitline split rate once the wordline is on (mV/ns)
  real offset_mean;           // sense amplifier input offset (mV)
  real offset_sigma;
  real sense_to_output;       // sense enable to rdata at 50% (ns)
  real flag_delay;            // sense enable to the controller's flag (ns)
  real setup;                 // read address setup before the rising edge (ns)
  real hold;                  // read address hold after the rising edge (ns)
  real write_setup;           // write address, data and enable setup, may be negative (ns)
  real write_hold;
  real offset_fixed;          // offset of every amplifier, when offset_mv is given (mV)
  reg  offset_given;
  integer seed;

  real offset_a [0:15];       // each amplifier keeps its own draw
  real offset_b [0:15];

  task automatic load_corner;
    reg [8*256-1:0] file_name;
    reg [8*32-1:0]  key;
    integer file;
    integer count;
    integer k;
    real    value;
    reg [8*256-1:0] line;

    if (!$value$plusargs("poise_rf_corner=%s", file_name))
      file_name = CORNER_FILE;
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "poise_rf: corner file '%0s' can't be read", file_name);

    seed = 1;
    setup = 0.0;
    hold = 0.0;
    write_setup = 0.0;
    write_hold = 0.0;
    wordline_a = -1.0;
    wordline_b = -1.0;
    slew = -1.0;
    sense_to_output = -1.0;
    flag_delay = -1.0;
    offset_mean = NOT_GIVEN;
    offset_sigma = -1.0;
    offset_given = 1'b0;
    for (k = 0; k < 16; k = k + 1) begin
      delay_a[k] = -1.0;
      delay_b[k] = -1.0;
      split_one[k] = NOT_GIVEN;
      split_zero[k] = NOT_GIVEN;
    end

    while ($fscanf(file, "%s", key) == 1) begin
      if (key == "#") begin
        count = $fgets(line, file);
      end else if (key == "delay_ns" || key == "delay_a_ns" || key == "delay_b_ns") begin
        for (k = 0; k < 16; k = k + 1) begin
          if ($fscanf(file, "%f", value) != 1)
            $fatal(1, "poise_rf: %0s needs 16 values in '%0s'", key, file_name);
          if (key != "delay_b_ns") delay_a[k] = value;
          if (key != "delay_a_ns") delay_b[k] = value;
        end
      end else if (key == "split_one_mv" || key == "split_zero_mv") begin
        for (k = 0; k < 16; k = k + 1) begin
          if ($fscanf(file, "%f", value) != 1)
            $fatal(1, "poise_rf: %0s needs 16 values in '%0s'", key, file_name);
          if (key == "split_one_mv") split_one[k] = value;
          else split_zero[k] = value;
        end
      end else begin
        if ($fscanf(file, "%f", value) != 1)
          $fatal(1, "poise_rf: no value for %0s in '%0s'", key, file_name);
        if (key == "wordline_ns") begin
          wordline_a = value;
          wordline_b = value;
        end
        else if (key == "wordline_a_ns") wordline_a = value;
        else if (key == "wordline_b_ns") wordline_b = value;
        else if (key == "slew_mv_per_ns") slew = value;
        else if (key == "offset_mean_mv") offset_mean = value;
        else if (key == "offset_sigma_mv") offset_sigma = value;
        else if (key == "sense_to_output_ns") sense_to_output = value;
        else if (key == "flag_ns") flag_delay = value;
        else if (key == "setup_ns") setup = value;
        else if (key == "hold_ns") hold = value;
        else if (key == "write_setup_ns") write_setup = value;
        else if (key == "write_hold_ns") write_hold = value;
        else if (key == "offset_mv") begin
          offset_fixed = value;
          offset_given = 1'b1;
        end
        else if (key == "seed") seed = $rtoi(value);
        else $fatal(1, "poise_rf: unknown key %0s in '%0s'", key, file_name);
      end
    end
    $fclose(file);

    for (k = 0; k < 16; k = k + 1)
      if (delay_a[k] < 0.0 || delay_b[k] < 0.0)
        $fatal(1, "poise_rf: delays missing in '%0s'", file_name);
    if (sense_to_output < 0.0 || flag_delay < 0.0 || offset_sigma < 0.0 || offset_mean == NOT_GIVEN)
      $fatal(1, "poise_rf: a parameter is missing in '%0s'", file_name);
    if (hold < 0.0 || write_hold < 0.0 || write_setup + write_hold < 0.0)
      $fatal(1, "poise_rf: a hold time is negative or the write window is empty in '%0s'", file_name);

    // SPLIT
    // Either the split at each code's sense enable for both data, the same
    // for both ports, or a straight line from each port's wordline 50% point
    // at the slew.
    split_curve = split_one[0] != NOT_GIVEN || split_zero[0] != NOT_GIVEN;
    for (k = 0; k < 16; k = k + 1)
      if ((split_one[k] != NOT_GIVEN) != split_curve || (split_zero[k] != NOT_GIVEN) != split_curve)
        $fatal(1, "poise_rf: split_one_mv and split_zero_mv need 16 values each in '%0s'", file_name);
    if (split_curve) begin
      if (wordline_a >= 0.0 || wordline_b >= 0.0 || slew >= 0.0)
        $fatal(1, "poise_rf: '%0s' gives both split curves and a wordline with slew", file_name);
      for (k = 1; k < 16; k = k + 1)
        if (delay_a[k] <= delay_a[k - 1] || delay_b[k] <= delay_b[k - 1])
          $fatal(1, "poise_rf: with split curves the delays must rise with the code in '%0s'", file_name);
    end else if (wordline_a < 0.0 || wordline_b < 0.0 || slew <= 0.0)
      $fatal(1, "poise_rf: '%0s' gives neither split curves nor wordline_ns with slew_mv_per_ns", file_name);

    // OFFSETS
    // Drawn in microvolts, because $dist_normal works on integers. A given
    // offset_mv stands for the amplifier without mismatch and is used for all.
    for (k = 0; k < 16; k = k + 1) begin
      offset_a[k] = $dist_normal(seed, $rtoi(offset_mean * 1e3), $rtoi(offset_sigma * 1e3)) / 1e3;
      offset_b[k] = $dist_normal(seed, $rtoi(offset_mean * 1e3), $rtoi(offset_sigma * 1e3)) / 1e3;
      if (offset_given) begin
        offset_a[k] = offset_fixed;
        offset_b[k] = offset_fixed;
      end
    end
  endtask

  // Split for a stored one or zero at a time after the rising edge,
  // interpolated between the port's sense enables and held beyond the first
  // and last code
  function automatic real split_at(input integer port, input reg one, input real time_ns);
    integer k;
    real    start_time;
    real    end_time;
    real    start_split;
    real    end_split;
    begin
      if (!split_curve) begin
        split_at = slew * (time_ns - (port == 0 ? wordline_a : wordline_b));
      end else begin
        split_at = one ? split_one[15] : split_zero[15];
        if (time_ns <= (port == 0 ? delay_a[0] : delay_b[0]))
          split_at = one ? split_one[0] : split_zero[0];
        for (k = 1; k < 16; k = k + 1) begin
          start_time = port == 0 ? delay_a[k - 1] : delay_b[k - 1];
          end_time = port == 0 ? delay_a[k] : delay_b[k];
          start_split = one ? split_one[k - 1] : split_zero[k - 1];
          end_split = one ? split_one[k] : split_zero[k];
          if (time_ns > start_time && time_ns <= end_time)
            split_at = start_split + (end_split - start_split) * (time_ns - start_time)
                       / (end_time - start_time);
        end
      end
    end
  endfunction

  initial load_corner();

  // SUPPLY
  wire powered;
`ifdef USE_POWER_PINS
  assign powered = vpwr === 1'b1 && vgnd === 1'b0;
`else
  assign powered = 1'b1;
`endif

  // CONTROLLER
  wire        cal_busy;
  wire        cal_wen;
  wire [3:0]  cal_raddr_a;
  wire [3:0]  cal_raddr_b;
  wire [3:0]  cal_waddr;
  wire [15:0] cal_wdata;
  wire [3:0]  cal_code;
  wire [4:0]  cal_threshold;
  wire        cal_ready;
  wire        cal_failed;
  reg  [15:0] word_out [0:1];   // output latches of ports A and B
  reg         flag [0:1];       // SAE flags of ports A and B

  assign rdata_a = word_out[0];
  assign rdata_b = word_out[1];

  rf_cal cal (
    .clk       (clk),
    .train     (train),
    .rdata_a   (rdata_a),
    .rdata_b   (rdata_b),
    .flag_a    (flag[0]),
    .flag_b    (flag[1]),
    .busy      (cal_busy),
    .ready     (cal_ready),
    .failed    (cal_failed),
    .wen       (cal_wen),
    .raddr_a   (cal_raddr_a),
    .raddr_b   (cal_raddr_b),
    .waddr     (cal_waddr),
    .wdata     (cal_wdata),
    .code      (cal_code),
    .threshold (cal_threshold)
  );

  assign ready = cal_ready;
  assign failed = cal_failed;

  wire [3:0] code = cal_code;   // the pass-map bench forces this net
  assign sae_code = code;

  // TRAINING MUX
  wire [3:0]  select_raddr_a = cal_busy ? cal_raddr_a : raddr_a;
  wire [3:0]  select_raddr_b = cal_busy ? cal_raddr_b : raddr_b;
  wire [3:0]  select_waddr = cal_busy ? cal_waddr : waddr;
  wire [15:0] select_wdata = cal_busy ? cal_wdata : wdata;
  wire        select_wen = cal_busy ? cal_wen : wen;

  // ARRAY
  reg [15:0] memory [0:15];
  reg [3:0]  write_address;
  reg [15:0] write_data;
  reg        write_enable;
  integer    word;

  initial
    for (word = 0; word < 16; word = word + 1)
      memory[word] = 'x;

  // WRITE TIMING
  // Write inputs are captured at the rising edge and written in the low phase,
  // so a read returns the word as it stood before the write of its cycle. An
  // input must hold from write_setup before the edge to write_hold after it.
  // The setup is negative at some corners, so the inputs are taken again at
  // the end of that window, where the flip-flops have closed.
  real       write_change [0:2];   // last change of the address, data and enable
  reg  [3:0] write_address_early;  // address at the edge, also spoilt when the address moves
  reg        write_address_moved;

  initial begin
    write_change[0] = -1.0e9;
    write_change[1] = -1.0e9;
    write_change[2] = -1.0e9;
  end

  always @(select_waddr) write_change[0] = $realtime;
  always @(select_wdata) write_change[1] = $realtime;
  always @(select_wen) write_change[2] = $realtime;

  function automatic reg inside_window(input real change_time, input real edge_time,
                                       input real lead, input real lag);
    inside_window = change_time > edge_time - lead && change_time < edge_time + lag;
  endfunction

  always @(posedge clk) begin : capture
    real edge_time;

    edge_time = $realtime;
    write_address <= select_waddr;
    write_data <= select_wdata;
    write_enable <= select_wen;
    write_address_early <= select_waddr;
    write_address_moved <= 1'b0;
    if (write_hold > 0.0) begin
      #(write_hold);
      write_address <= select_waddr;
      write_data <= select_wdata;
      write_enable <= select_wen;
    end
    if (inside_window(write_change[0], edge_time, write_setup, write_hold))
      write_address_moved <= 1'b1;
    if (inside_window(write_change[1], edge_time, write_setup, write_hold))
      write_data <= 'x;
    if (inside_window(write_change[2], edge_time, write_setup, write_hold))
      write_enable <= 1'bx;
  end

  // An address that moved in its window may write either word, so both are spoilt.
  always @(negedge clk) begin
    if (write_enable === 1'b1 && !write_address_moved)
      memory[write_address] <= write_data;
    else if (write_enable !== 1'b0) begin
      memory[write_address] <= 'x;
      if (write_address_moved)
        memory[write_address_early] <= 'x;
    end
  end

  // READ ADDRESS TIMING
  // The address must hold from setup before the rising edge to hold after
  // it. A change after the edge is seen up to the sense enable, which the read
  // clock delay places after the hold time at every corner.
  real address_change [0:1];

  initial begin
    address_change[0] = -1.0e9;
    address_change[1] = -1.0e9;
  end

  always @(select_raddr_a) address_change[0] = $realtime;
  always @(select_raddr_b) address_change[1] = $realtime;

  // READ
  // The sense enable fires D(code) after the rising edge if clk is still
  // high. Each amplifier sees the read path's split for its bit's data at
  // that time and resolves against its own offset. The flag is cleared by the rising edge
  // and set flag_delay after the sense enable, once the done line has seen
  // every amplifier resolve.
  function automatic [15:0] sense(input [15:0] stored, input real one_split, input real zero_split,
                                  input integer port);
    integer bit_index;
    real    offset;
    begin
      for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin
        offset = port == 0 ? offset_a[bit_index] : offset_b[bit_index];
        if (stored[bit_index] === 1'b1)
          sense[bit_index] = one_split > offset;
        else if (stored[bit_index] === 1'b0)
          sense[bit_index] = -zero_split > offset;
        else
          sense[bit_index] = 1'bx;
      end
    end
  endfunction

  genvar port;
  generate
    for (port = 0; port < 2; port = port + 1) begin : read
      wire [3:0] address = port == 0 ? select_raddr_a : select_raddr_b;

      always @(posedge clk) begin : cycle
        reg [15:0] stored;
        reg [3:0]  used_code;
        real       sense_time;
        real       edge_time;
        reg        fired;

        flag[port] <= 1'b0;
        edge_time = $realtime;
        used_code = code;
        stored = (^address === 1'bx || ^used_code === 1'bx || !powered
                  || $realtime - address_change[port] < setup) ? 'x : memory[address];
        sense_time = ^used_code === 1'bx ? 0.0 : port == 0 ? delay_a[used_code] : delay_b[used_code];

        fork : wait_sense
          begin #(sense_time) fired = 1'b1; disable wait_sense; end
          begin @(negedge clk) fired = 1'b0; disable wait_sense; end
        join

        if (fired) begin
          if (address_change[port] > edge_time && address_change[port] < edge_time + hold)
            stored = 'x;
          word_out[port] <= #(sense_to_output) sense(stored, split_at(port, 1'b1, sense_time),
                                                     split_at(port, 1'b0, sense_time), port);
          flag[port] <= #(flag_delay) 1'b1;
        end
      end
    end
  endgenerate

endmodule
