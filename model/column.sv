// =============================================================================
// column.sv  real-number model of one bit column
// =============================================================================
`timescale 1ps / 1fs

module column #(
  parameter int INDEX = 0
) (
  input  logic        clk,
  input  logic [15:0] fire,
  input  logic        write,
  input  logic        read,
  input  logic        evaluate,
  input  logic        d,
  output logic        q
);

  // ---- Die figures, SI units --------------------------------------------------
  // Read currents at the middle of the linear phase, one pair a cell
  real i_zero [16];          // cell holding 0, pulling BL
  real i_one  [16];          // cell holding 1, pulling BLB
  real c_bl, c_blb;          // bitline capacitances, extracted
  real v_os;                 // sense offset at the PUF common mode
  real sigma_n;              // sense noise, .noise estimate
  real tau_sa, t_0;          // sense regeneration and output delay
  real v_push;               // amplifier's own split at t_lin, balanced contention

  // ---- Condition figures, shared by the columns ---------------------------------
  real vdd, v_trip;          // supply, cells' trip level on the bitlines
  real t_se;                 // wordline to sae, evaluation
  real t_se_read;            // wordline to sae, read
  real t_wl;                 // clk to wordline
  real tau_c;                // contention regeneration, from the measured gain
  real v_swing;              // largest contention split the latch sees
  real v_read;               // split a nominal read reaches at sae
  real t_q_one, t_q_zero;    // sense output to q pin, q rising and falling
  real v_parity;             // nominal split at t_lin for each even row holding 1 over one holding 0
  logic parity_read;

  logic stored [16];
  integer noise_state;

  // ---- Last access, for the bench ----------------------------------------------
  real dv_sae;               // BL - BLB at sae
  real t_access;             // wordline 50% to sense output 50%
  real t_access_q;           // wordline 50% to q pin 50%
  logic resolved;

  // ---- Contention ----------------------------------------------------------------
  // dI  = sum over rows holding 1 of I1 - sum over rows holding 0 of I0
  // t_lin = 2 C_BL (VDD - V_trip) / sum of the active currents
  // dV0 = dI t_lin / C_BL + (VDD - V_trip) dC / C_BL + V_push + V_parity (E1 - E0)
  // dV  = dV0 exp((t_SE - t_lin) / tau_c), clipped to the swing
  // E1 and E0 count the active even rows holding 1 and 0.
  function automatic real split_at_sae(input logic [15:0] rows);
    real d_i, i_total, t_lin, dv0, dv;
    int parity;
    d_i = 0.0;
    i_total = 0.0;
    parity = 0;
    for (int r = 0; r < 16; r++) begin
      if (rows[r]) begin
        if (r % 2 == 0) parity += stored[r] ? 1 : -1;
        if (stored[r]) begin
          d_i += i_one[r];
          i_total += i_one[r];
        end else begin
          d_i -= i_zero[r];
          i_total += i_zero[r];
        end
      end
    end
    if (i_total <= 0.0) return 0.0;
    t_lin = 2.0 * c_bl * (vdd - v_trip) / i_total;
    dv0 = d_i * t_lin / c_bl + (vdd - v_trip) * (c_bl - c_blb) / c_bl + v_push + v_parity * parity;
    dv = (t_se > t_lin) ? dv0 * $exp((t_se - t_lin) / tau_c) : dv0;
    return clip(dv);
  endfunction

  // ---- Read -------------------------------------------------------------------------
  // The cell pulls its bitline linearly until sae, up to the nominal read's split.
  function automatic real split_of_read(input int row);
    real dv;
    dv = stored[row] ? i_one[row] * t_se_read / c_blb : -i_zero[row] * t_se_read / c_bl;
    if (dv > v_read) return v_read;
    if (dv < -v_read) return -v_read;
    return dv;
  endfunction

  // t_acc = t_SE + tau_SA ln((VDD / 2) / min(|dV - V_os|, V_read)) + t_0
  function automatic real access_time(input real dv);
    real drive;
    drive = (dv - v_os < 0.0) ? v_os - dv : dv - v_os;
    if (drive > v_read) drive = v_read;
    if (drive < 1.0e-9) drive = 1.0e-9;
    return t_se_read + tau_sa * $ln((vdd / 2.0) / drive) + t_0;
  endfunction

  // The output latch and inverter follow the sense output, q rising for a 1.
  function automatic real pin_access(input real access, input logic bit_value);
    return access + (bit_value ? t_q_one : t_q_zero);
  endfunction

  function automatic real clip(input real v);
    if (v > v_swing) return v_swing;
    if (v < -v_swing) return -v_swing;
    return v;
  endfunction

  // Standard normal draw, Box-Muller on the column's own seeded stream
  function automatic real normal();
    real u1, u2;
    u1 = ($unsigned($random(noise_state)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(noise_state)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // ---- Accesses -----------------------------------------------------------------------
  // An unresolved column (|dV| under 40 mV at sae) is decided like any other,
  // on dV - V_os + v_n, so its bit follows the offset and the noise draw.
  always @(posedge clk) begin
    if (evaluate) begin
      logic r;
      dv_sae = split_at_sae(fire);
      r = (dv_sae - v_os + sigma_n * normal()) > 0.0;
      resolved = (dv_sae > 0.04) || (dv_sae < -0.04);
      for (int row = 0; row < 16; row++)
        if (fire[row]) stored[row] = r;
      t_access = access_time(dv_sae);
      t_access_q = pin_access(t_access, r);
      q <= #((t_wl + t_access_q) * 1.0e12) r;
    end else if (write) begin
      for (int row = 0; row < 16; row++)
        if (fire[row]) stored[row] = d;
    end else if (read) begin
      for (int row = 0; row < 16; row++)
        if (fire[row]) begin
          dv_sae = split_of_read(row);
          t_access = access_time(dv_sae);
          t_access_q = pin_access(t_access, stored[row]);
          q <= #((t_wl + t_access_q) * 1.0e12) stored[row];
        end
    end
  end

  // ---- Figures from +model_params=FILE ------------------------------------------------
  // Lines are "name value" for the condition, and for each column
  // "column C c_bl c_blb v_os sigma_n tau_sa t_0 v_push" and "cell C ROW i_zero i_one",
  // all in SI units. Each column keeps its own lines.
  task automatic load(input string path);
    integer fd, n, index, row;
    string  name, rest;
    real    value, v1, v2, v3, v4, v5, v6, v7;
    int     cells_read;
    logic   column_read;
    cells_read = 0;
    column_read = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: can't open %s", path);
    while ($fscanf(fd, "%s", name) == 1) begin
      if (name == "column") begin
        n = $fscanf(fd, "%d %f %f %f %f %f %f %f", index, v1, v2, v3, v4, v5, v6, v7);
        if (n != 8) $fatal(1, "model: bad column line in %s", path);
        if (index == INDEX) begin
          c_bl = v1; c_blb = v2; v_os = v3; sigma_n = v4; tau_sa = v5; t_0 = v6; v_push = v7;
          column_read = 1'b1;
        end
      end else if (name == "cell") begin
        n = $fscanf(fd, "%d %d %f %f", index, row, v1, v2);
        if (n != 4 || row < 0 || row > 15) $fatal(1, "model: bad cell line in %s", path);
        if (index == INDEX) begin
          i_zero[row] = v1;
          i_one[row] = v2;
          cells_read++;
        end
      end else if (name == "#") begin
        n = $fgets(rest, fd);
      end else begin
        n = $fscanf(fd, "%f", value);
        if (n != 1) $fatal(1, "model: bad value of %s in %s", name, path);
        if      (name == "vdd")       vdd = value;
        else if (name == "v_trip")    v_trip = value;
        else if (name == "t_se")      t_se = value;
        else if (name == "t_se_read") t_se_read = value;
        else if (name == "t_wl")      t_wl = value;
        else if (name == "tau_c")     tau_c = value;
        else if (name == "v_swing")   v_swing = value;
        else if (name == "v_read")    v_read = value;
        else if (name == "t_q_one")   t_q_one = value;
        else if (name == "t_q_zero")  t_q_zero = value;
        else if (name == "v_parity") begin
          v_parity = value;
          parity_read = 1'b1;
        end
        else $fatal(1, "model: unknown figure %s in %s", name, path);
      end
    end
    $fclose(fd);
    if (!column_read || cells_read != 16)
      $fatal(1, "model: column %0d incomplete in %s", INDEX, path);
    if (vdd <= 0.0 || tau_c <= 0.0 || v_swing <= 0.0 || v_read <= 0.0 || t_se <= 0.0 ||
        t_q_one <= 0.0 || t_q_zero <= 0.0 || !parity_read)
      $fatal(1, "model: condition figures missing in %s", path);
  endtask

  initial begin
    string path;
    q = 1'b0;
    noise_state = INDEX + 1;
    for (int r = 0; r < 16; r++) stored[r] = 1'b0;
    vdd = 0.0; tau_c = 0.0; v_swing = 0.0; v_read = 0.0; t_se = 0.0; t_q_one = 0.0; t_q_zero = 0.0;
    v_parity = 0.0; parity_read = 1'b0;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: +model_params=FILE is required");
    load(path);
    if ($value$plusargs("noise_seed=%d", noise_state))
      noise_state = noise_state * 16 + INDEX + 1;
  end

endmodule
