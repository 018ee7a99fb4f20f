// Array real-number model
`timescale 1ns / 1ps

module sinew_boost_model (
    input  logic        CLK,
    input  logic        ME,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    input  logic        ACC_EN,
    input  logic        RRD,
    input  logic [2:0]  CODE,
    output logic [15:0] DOUT,
    output logic        RQ
);

  localparam int Parameters = 17;

  // Parameters in ns, V, fF and uA
  real va_v, t_wl_ns, t0_ns, step_ns;
  real reference_cells, i_reference_ua, c_replica_ff, v_trip_replica_v, v_kick_replica_v, t_start_replica_ns;
  real c_data_ff, i_data_ua, v_trip_data_v, v_kick_data_v, t_start_data_ns;
  real t_setup_ns, t_out_ns;

  // Derived figures
  real fall_replica, fall_data, t_replica, t_data;
  real replica_time, data_time, ratio;
  int  first_pass;
  bit  loaded = 1'b0;

  logic [15:0] words[16];
  event        dout_driven;

  function automatic real t_sae(input int code);
    return t0_ns + code * step_ns;
  endfunction

  function automatic real access_at(input int code);
    return t_wl_ns + t_sae(code) + t_out_ns;
  endfunction

  function automatic bit replica_passes(input int code);
    return t_sae(code) > t_replica + t_setup_ns;
  endfunction

  function automatic bit read_correct(input int code);
    return t_sae(code) > t_data + t_setup_ns;
  endfunction

  // Store one named parameter and return its index, -1 if unknown
  function automatic int assign_parameter(input string name, input real value);
    if (name == "va_v")             begin va_v             = value; return 0; end
    if (name == "t_wl_ns")          begin t_wl_ns          = value; return 1; end
    if (name == "t0_ns")            begin t0_ns            = value; return 2; end
    if (name == "step_ns")          begin step_ns          = value; return 3; end
    if (name == "c_replica_ff")     begin c_replica_ff     = value; return 4; end
    if (name == "reference_cells")  begin reference_cells  = value; return 5; end
    if (name == "v_trip_replica_v") begin v_trip_replica_v = value; return 6; end
    if (name == "c_data_ff")        begin c_data_ff        = value; return 7; end
    if (name == "i_data_ua")        begin i_data_ua        = value; return 8; end
    if (name == "v_trip_data_v")    begin v_trip_data_v    = value; return 9; end
    if (name == "t_setup_ns")       begin t_setup_ns       = value; return 10; end
    if (name == "t_out_ns")         begin t_out_ns         = value; return 11; end
    if (name == "v_kick_replica_v") begin v_kick_replica_v = value; return 12; end
    if (name == "v_kick_data_v")    begin v_kick_data_v    = value; return 13; end
    if (name == "t_start_replica_ns") begin t_start_replica_ns = value; return 14; end
    if (name == "t_start_data_ns")    begin t_start_data_ns    = value; return 15; end
    if (name == "i_reference_ua")     begin i_reference_ua     = value; return 16; end
    return -1;
  endfunction

  // Read the parameter file
  initial begin
    string path, line, name, extra;
    real value;
    int fd, fields, line_number, index;
    bit [Parameters-1:0] seen;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    line_number = 0;
    seen        = '0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      name   = "";
      extra  = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "model: %s line %0d is not a name and a number: %s", path, line_number, line);
      index = assign_parameter(name, value);
      if (index < 0) $fatal(1, "model: %s line %0d has an unknown name %s", path, line_number, name);
      if (seen[index]) $fatal(1, "model: %s gives %s twice", path, name);
      seen[index] = 1'b1;
    end
    $fclose(fd);
    if (!(&seen)) $fatal(1, "model: %s gives %0d of the %0d parameters", path, $countones(seen), Parameters);

    // Reject values the equations cannot use
    if (va_v <= 0.0 || c_replica_ff <= 0.0 || c_data_ff <= 0.0 || i_data_ua <= 0.0 || i_reference_ua <= 0.0)
      $fatal(1, "model: supply, capacitances and currents must be positive");
    if (reference_cells < 1.0 || reference_cells != $floor(reference_cells))
      $fatal(1, "model: reference_cells must be a whole number of cells");
    if (v_trip_replica_v <= 0.0 || v_trip_replica_v >= va_v || v_trip_data_v <= 0.0 || v_trip_data_v >= va_v)
      $fatal(1, "model: trip points must lie between 0 and va_v");
    if (t_wl_ns < 0.0 || t0_ns <= 0.0 || step_ns <= 0.0 || t_out_ns < 0.0)
      $fatal(1, "model: delays must be positive and the step above zero");
    if (v_kick_replica_v < 0.0 || v_kick_data_v < 0.0)
      $fatal(1, "model: the wordline kicks cannot be negative");
    if (t_start_replica_ns < -0.05 || t_start_data_ns < -0.05)
      $fatal(1, "model: a bitline cannot start to fall before its wordline's edge");

    // Discharge times of the read bitlines (fF V / uA = ns)
    // A rising wordline first kicks its bitline above Va through the open read ports'
    // gate-drain overlap, so the discharge runs from Va plus that kick down to the trip.
    // The replica's k reference cells are data cells, so they draw k times a data cell's
    // read current from a bitline that carries n data bitlines' load and the kick of k
    // read gates. Each discharge is timed from t_start, where its steady ramp meets the
    // peak, and a cell's current is its mean over the discharge, because the wordline
    // settles slowly and the current reaches its full value only near the end. The
    // replica's longer discharge sees more of the settled wordline than a data bit's.
    fall_replica = c_replica_ff * (va_v + v_kick_replica_v - v_trip_replica_v) / (reference_cells * i_reference_ua);
    fall_data    = c_data_ff * (va_v + v_kick_data_v - v_trip_data_v) / i_data_ua;
    t_replica    = t_start_replica_ns + fall_replica;
    t_data       = t_start_data_ns + fall_data;
    replica_time = t_replica + t_setup_ns;
    data_time    = t_data + t_setup_ns;
    // The design's margin: how much slower the replica bitline discharges than a data
    // bitline, from peak to trip, whatever the wordline edges add before it
    ratio        = fall_replica / fall_data;

    // Find the first passing code, 8 for none
    first_pass = 8;
    for (int code = 7; code >= 0; code--) if (replica_passes(code)) first_pass = code;
    loaded = 1'b1;
  end

  // Drive DOUT once the sense enable has fired
  task automatic finish_read(input real delay, input logic [15:0] word);
    #(delay);
    DOUT = word;
    ->dout_driven;
  endtask

  // Sample the inputs as the latches close
  always @(posedge CLK) begin
    int code;
    logic user_access;

    if (!loaded) $fatal(1, "model: clocked before its parameters were read");
    code        = CODE;
    user_access = ACC_EN & ME;

    // Calibration read of the replica column
    if (RRD === 1'b1) begin
      if ($isunknown(CODE)) RQ <= 1'bx;
      else RQ <= #(t_wl_ns + t_sae(code)) replica_passes(code);
    end else if (RRD !== 1'b0) begin
      RQ <= 1'bx;
    end

    // User write or read
    if (user_access === 1'b1 && WE === 1'b1) begin
      words[ADDR] = DIN;
    end else if (user_access === 1'b1 && WE === 1'b0) begin
      if ($isunknown(ADDR) || $isunknown(CODE)) fork finish_read(t_wl_ns, 'x); join_none
      else fork finish_read(access_at(code), read_correct(code) ? words[ADDR] : 'x); join_none
    end else if (user_access !== 1'b0) begin
      // An unknown access may have written or read, so it leaves both unknown
      if (WE !== 1'b0 && !$isunknown(ADDR)) words[ADDR] = 'x;
      DOUT <= 'x;
    end
  end

endmodule
