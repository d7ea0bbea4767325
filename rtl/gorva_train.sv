// Training sequencer

module gorva_train
  import gorva_pkg::*;
#(parameter int LANES = 16) (
  input  logic                        clk,
  input  logic                        rst_n,

  // controls
  input  logic [1:0]                  mode,
  input  logic                        start,
  input  logic                        retrain,
  input  logic [LANES-1:0]            lane_enable,
  input  logic [15:0]                 settle,
  input  logic [11:0]                 dwell,
  input  logic [5:0][31:0]            timeout,
  input  logic [3:0][8:0]             cal_level,
  input  logic                        phase_manual,
  input  logic [PHASE_BITS-1:0]       phase_manual_code,

  // readings from the receive lanes
  output logic                        meas_req,
  input  logic [LANES-1:0]            meas_ack,
  output logic [2:0]                  meas_slicer,
  input  logic [LANES-1:0][15:0]      meas_ones,
  input  logic [LANES-1:0][15:0]      meas_errors,

  // analog codes and transmit pattern
  output tx_select_t                  tx_select,
  output logic [1:0]                  tx_level,
  output logic [LANES-1:0][7:0]       level_trim,
  output logic [LANES-1:0][2:0][8:0]  threshold,
  output logic [LANES-1:0][5:0][5:0]  slicer_trim,
  output logic [LANES-1:0][5:0]       slicer_cal,
  output logic [PHASE_BITS-1:0]       rx_phase,

  // status
  output logic                        busy,
  output logic                        done,
  output logic [2:0]                  step,
  output logic                        phase_found,
  output logic [5:0]                  timeout_flags,
  output logic [15:0]                 completed,
  output logic [PHASE_BITS-1:0]       window_start,
  output logic [PHASE_BITS:0]         window_length,
  output logic [PHASE_CODES-1:0]      phase_pass,
  output logic [LANES-1:0][5:0]       cal_fail,
  output logic [LANES-1:0]            level_fail,
  output logic [LANES-1:0][3:0][12:0] levels,
  output logic [LANES-1:0][15:0]      check_errors
);

  typedef enum logic [5:0] {
    S_IDLE, S_DONE,
    S_MEAS_SETTLE, S_MEAS_WAIT, S_LOOP,
    S_CAL_START, S_CAL_SLICER, S_CAL_TRIAL, S_CAL_DECIDE, S_CAL_R, S_CAL_R_STORE, S_CAL_CHOOSE,
    S_CAL_NEXT,
    S_RD_START, S_RD_TRIAL, S_RD_DECIDE, S_RD_M, S_RD_M_STORE, S_RD_M1,
    S1_START,
    S2_START, S2_CAL_LEVEL, S2_CAL_AT_LEVEL, S2_CAL_DONE, S2_SEARCH_START, S2_CODE, S2_READ_LEVEL,
    S2_READ_DONE, S2_NEXT_CODE, S2_FINE_START, S2_FINE_READ, S2_FINE_DONE, S2_FINE_NEXT,
    S2_NRZ_READ, S2_NRZ_DONE, S2_END,
    S3_SET, S3_END, S4_START,
    S5_BEGIN, S5_START, S5_CODE, S5_RECORD, S5_SCAN, S5_SET,
    S5_EYE_START, S5_EYE_THRESHOLD, S5_EYE_CODE, S5_EYE_RECORD, S5_EYE_SET,
    S6_START, S6_RECORD
  } state_t;

  typedef enum logic [2:0] {
    OP_CAL_CHOOSE, OP_READING, OP_METRIC, OP_FINE_COMBINE, OP_RLM, OP_THRESHOLD
  } loop_op_t;

  localparam int LANE_BITS = (LANES > 1) ? $clog2(LANES) : 1;
  localparam int SWEEP = 2;

  // phase sweep bounds
  localparam logic [PHASE_BITS-1:0] LAST_CODE  = PHASE_BITS'(PHASE_CODES - 1);
  localparam logic [PHASE_BITS:0]   CODE_COUNT = (PHASE_BITS + 1)'(PHASE_CODES);
  localparam logic [PHASE_BITS:0]   LAST_SCAN  = (PHASE_BITS + 1)'(2 * PHASE_CODES - 1);

  state_t   state;
  state_t   meas_return;
  state_t   cal_return;
  state_t   read_return;
  state_t   loop_return;
  loop_op_t loop_op;

  logic [1:0]  mode_seen;
  logic        active;
  logic [31:0] step_timer;
  logic [15:0] settle_count;
  logic [LANE_BITS-1:0] loop_lane;
  logic        nrz;
  logic        level_ok;

  // sequence counters
  logic        cal_all;
  logic [2:0]  cal_slicer;
  logic [2:0]  cal_bit;
  logic [3:0]  read_bit;
  logic [1:0]  level_index;
  logic        field;
  logic [3:0]  code;
  logic        fine_upper;
  logic [PHASE_BITS-1:0] sweep_code;
  logic [PHASE_BITS:0]   scan_index;
  logic [PHASE_BITS:0]   run_length;
  logic [PHASE_BITS:0]   best_length;
  logic [PHASE_BITS-1:0] best_end;
  logic [PHASE_BITS-1:0] phase_code;
  logic [PHASE_BITS-1:0] phase_before;
  logic        eye_done;
  logic        eye_scanning;
  logic [1:0]  eye_threshold;
  logic [5:0]  eye_index;

  // per-lane working values
  logic [LANES-1:0][5:0]       cal_work;
  logic [LANES-1:0][15:0]      cal_ones_r;
  logic [LANES-1:0][8:0]       dac_work;
  logic [LANES-1:0][15:0]      ones_m;
  logic [LANES-1:0][3:0][12:0] reading;
  logic [LANES-1:0][3:0][5:0]  level_cal_trim;
  logic [LANES-1:0][3:0][5:0]  level_cal_r;
  logic [LANES-1:0][3:0][3:0]  level_cal_fraction;
  logic [LANES-1:0][12:0]      fine_lower;
  logic [LANES-1:0][12:0]      best_min;
  logic [LANES-1:0][12:0]      best_range;
  logic [LANES-1:0][7:0]       best_code;
  logic [LANES-1:0][3:0]       best_weight;
  logic [LANES-1:0][8:0]       eye_base;
  logic [LANES-1:0][6:0]       eye_run;
  logic [LANES-1:0][6:0]       eye_best;
  logic [LANES-1:0][5:0]       eye_end;

  // reading counts
  logic [14:0] total;
  logic [15:0] half;

  assign total = {dwell, 3'b000};
  assign half  = {2'b00, dwell, 2'b00};

  // take mode 3 as idle
  assign active = (mode == MODE_PAM4) || (mode == MODE_NRZ);

  // find the lanes that must answer and pass
  logic all_ack_high;
  logic all_ack_low;
  logic all_pass;
  logic [LANES-1:0] flagged;

  always_comb begin
    all_ack_high = 1'b1;
    all_ack_low  = 1'b1;
    all_pass     = 1'b1;
    for (int l = 0; l < LANES; l++) begin
      flagged[l] = (cal_fail[l] != '0) || level_fail[l];
      if (lane_enable[l] && !meas_ack[l]) all_ack_high = 1'b0;
      if (lane_enable[l] && meas_ack[l])  all_ack_low  = 1'b0;
      if (lane_enable[l] && !flagged[l] && meas_errors[l] != '0) all_pass = 1'b0;
    end
  end

  // place nominal thresholds midway between the calibration levels
  logic [2:0][8:0] nominal_threshold;

  always_comb
    for (int k = 0; k < 3; k++)
      nominal_threshold[k] = 9'(({1'b0, cal_level[k]} + {1'b0, cal_level[k+1]}) >> 1);

  // add a signed offset to a DAC code and hold it within the DAC's range
  function automatic logic [8:0] offset_code(input logic [8:0] base, input logic signed [8:0] offset);
    logic signed [10:0] sum;
    sum = $signed({2'b00, base}) + 11'(offset);
    if (sum < 0)              return 9'd0;
    else if (sum > 11'sd511)  return 9'd511;
    else                      return sum[8:0];
  endfunction

  // The eye scan steps the threshold by 2 codes from 64 codes below its start, so a run of
  // passing steps ending at step e with length n is centred 2e - n - 63 codes from the start.
  logic signed [8:0] eye_offset;

  assign eye_offset = 9'(2 * eye_index) - 9'sd64;

  function automatic logic signed [8:0] eye_centre(input logic [5:0] last, input logic [6:0] length);
    return 9'(2 * last) - 9'(length) - 9'sd63;
  endfunction

  // shared lane arithmetic
  logic [3:0][12:0] loop_reading;
  logic [3:0][12:0] loop_levels;
  logic [15:0]      loop_ones_now;
  logic [3:0]       loop_fraction;
  logic [12:0]      loop_combined;
  logic             loop_better;
  logic [12:0]      loop_min;
  logic [12:0]      loop_range;
  logic             loop_rlm_pass;
  logic [5:0]       loop_cal_work;
  logic             loop_keep_r;
  logic             loop_cal_fail;
  logic [2:0][8:0]  loop_threshold;

  function automatic logic [3:0] crossing(input logic [15:0] above, input logic [15:0] below,
                                          input logic [15:0] middle);
    if (above < middle)       return 4'd0;
    else if (below >= middle) return 4'd15;
    else                      return fraction16({1'b0, above - middle}, {1'b0, above - below});
  endfunction

  // smallest of the three spacings, with bit 13 set when every spacing is positive
  function automatic logic [13:0] smallest_spacing(input logic [3:0][12:0] value);
    logic [13:0] spacing;
    logic [13:0] least;
    least = {1'b0, value[1]} - {1'b0, value[0]};
    for (int i = 1; i < 3; i++) begin
      spacing = {1'b0, value[i+1]} - {1'b0, value[i]};
      if ($signed(spacing) < $signed(least)) least = spacing;
    end
    return {!least[13] && (least != '0), least[12:0]};
  endfunction

  always_comb begin
    logic [16:0] distance_r;
    logic [16:0] distance_up;
    logic [13:0] sum;
    logic [13:0] difference;
    logic [18:0] scaled;
    logic [13:0] search_spacing;
    logic [13:0] final_spacing;
    logic [12:0] final_range;
    logic [25:0] left_product;
    logic [25:0] right_product;
    logic [22:0] rlm_left;
    logic [22:0] rlm_right;

    loop_reading  = reading[loop_lane];
    loop_levels   = levels[loop_lane];
    loop_ones_now = meas_ones[loop_lane];

    // offset position between trims r and r + 1, or level between codes m and m + 1
    if (loop_op == OP_CAL_CHOOSE)
      loop_fraction = crossing(cal_ones_r[loop_lane], loop_ones_now, half);
    else
      loop_fraction = crossing(ones_m[loop_lane], loop_ones_now, half);

    // keep trim r or r + 1, whichever reads closer to half, and flag a one-sided end of range
    loop_cal_work = cal_work[loop_lane];
    distance_r    = (cal_ones_r[loop_lane] >= half) ? {1'b0, cal_ones_r[loop_lane] - half}
                                                    : {1'b0, half - cal_ones_r[loop_lane]};
    distance_up   = (loop_ones_now >= half) ? {1'b0, loop_ones_now - half}
                                            : {1'b0, half - loop_ones_now};
    loop_keep_r   = (loop_cal_work == 6'd63) || (distance_r <= distance_up);
    loop_cal_fail = (loop_cal_work == 6'd63 && cal_ones_r[loop_lane] == {1'b0, total}) ||
                    (loop_cal_work == 6'd0 && cal_ones_r[loop_lane] == '0);

    // thresholds midway between the levels, or all at the middle in NRZ
    for (int k = 0; k < 3; k++) begin
      sum = nrz ? {1'b0, loop_levels[0]} + {1'b0, loop_levels[3]}
                : {1'b0, loop_levels[k]} + {1'b0, loop_levels[k+1]};
      loop_threshold[k] = level_ok ? 9'((sum + 14'd16) >> 5) : nominal_threshold[k];
    end

    // interpolate the two readings of one level to the trim that cancels the offset
    difference    = {1'b0, loop_reading[level_index]} - {1'b0, fine_lower[loop_lane]};
    scaled        = 19'($signed(difference) * $signed({1'b0, level_cal_fraction[loop_lane][level_index]}));
    loop_combined = 13'($signed({1'b0, fine_lower[loop_lane]}) + ($signed(scaled) >>> 4));

    // a code is better when its smallest spacing over its range is larger
    search_spacing = smallest_spacing(loop_reading);
    loop_min       = search_spacing[12:0];
    loop_range     = loop_reading[3] - loop_reading[0];
    left_product   = 26'(loop_min) * 26'(best_range[loop_lane]);
    right_product  = 26'(best_min[loop_lane]) * 26'(loop_range);
    loop_better    = search_spacing[13] && (left_product > right_product);

    // RLM = 3 * smallest spacing / range must reach 0.97
    final_spacing = smallest_spacing(loop_levels);
    final_range   = loop_levels[3] - loop_levels[0];
    rlm_left      = 23'(final_spacing[12:0]) * 23'd300;
    rlm_right     = 23'(final_range) * 23'd97;
    loop_rlm_pass = final_spacing[13] && (rlm_left >= rlm_right);
  end

  // measure the passing window
  logic [PHASE_BITS:0]   run_next;
  logic [PHASE_BITS-1:0] window_first;

  assign run_next     = (run_length == CODE_COUNT) ? CODE_COUNT : run_length + (PHASE_BITS + 1)'(1);
  assign window_first = best_end - best_length[PHASE_BITS-1:0] + PHASE_BITS'(1);

  // step to the next level of this mode
  logic [1:0] next_level;
  logic       last_level;

  assign last_level = (level_index == 2'd3);
  assign next_level = (nrz && level_index == 2'd0) ? 2'd3 : level_index + 2'd1;

  // outputs of the sequencer
  logic [LANES-1:0][5:0][5:0] trim_reg;
  logic [LANES-1:0][5:0]      cal_reg;
  logic [LANES-1:0][2:0][8:0] threshold_reg;
  logic [LANES-1:0][7:0]      level_trim_reg;

  assign slicer_trim = trim_reg;
  assign slicer_cal  = cal_reg;
  assign threshold   = threshold_reg;
  assign level_trim  = level_trim_reg;
  assign rx_phase    = (phase_manual && !(busy && step == 3'd5)) ? phase_manual_code : phase_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= S_IDLE;
      meas_return        <= S_IDLE;
      cal_return         <= S_IDLE;
      read_return        <= S_IDLE;
      loop_return        <= S_IDLE;
      loop_op            <= OP_READING;
      mode_seen          <= MODE_IDLE;
      step_timer         <= '0;
      settle_count       <= '0;
      loop_lane          <= '0;
      nrz                <= 1'b0;
      level_ok           <= 1'b0;
      cal_all            <= 1'b0;
      cal_slicer         <= '0;
      cal_bit            <= '0;
      read_bit           <= '0;
      level_index        <= '0;
      field              <= 1'b0;
      code               <= '0;
      fine_upper         <= 1'b0;
      sweep_code         <= '0;
      scan_index         <= '0;
      run_length         <= '0;
      best_length        <= '0;
      best_end           <= '0;
      phase_code         <= '0;
      phase_before       <= '0;
      eye_done           <= 1'b0;
      eye_scanning       <= 1'b0;
      eye_threshold      <= '0;
      eye_index          <= '0;
      eye_base           <= '0;
      eye_run            <= '0;
      eye_best           <= '0;
      eye_end            <= '0;
      cal_work           <= '0;
      cal_ones_r         <= '0;
      dac_work           <= '0;
      ones_m             <= '0;
      reading            <= '0;
      level_cal_trim     <= '0;
      level_cal_r        <= '0;
      level_cal_fraction <= '0;
      fine_lower         <= '0;
      best_min           <= '0;
      best_range         <= '0;
      best_code          <= '0;
      best_weight        <= '0;
      meas_req           <= 1'b0;
      meas_slicer        <= '0;
      tx_select          <= TX_ZERO;
      tx_level           <= '0;
      level_trim_reg     <= {LANES{8'h88}};
      threshold_reg      <= '0;
      trim_reg           <= {LANES{{6{6'd32}}}};
      cal_reg            <= '0;
      busy               <= 1'b0;
      done               <= 1'b0;
      step               <= '0;
      phase_found        <= 1'b0;
      timeout_flags      <= '0;
      completed          <= '0;
      window_start       <= '0;
      window_length      <= '0;
      phase_pass         <= '0;
      cal_fail           <= '0;
      level_fail         <= '0;
      levels             <= '0;
      check_errors       <= '0;
    end else begin
      mode_seen <= mode;
      if (busy) step_timer <= step_timer + 32'd1;

      if (mode != mode_seen && !active) begin
        // leave for idle from any state
        state     <= S_IDLE;
        meas_req  <= 1'b0;
        cal_reg   <= '0;
        tx_select <= TX_ZERO;
        busy      <= 1'b0;
        step      <= '0;
      end else if ((mode != mode_seen || start) && active) begin
        // start a full training
        nrz           <= (mode == MODE_NRZ);
        meas_req      <= 1'b0;
        busy          <= 1'b1;
        done          <= 1'b0;
        timeout_flags <= '0;
        cal_fail      <= '0;
        level_fail    <= '0;
        level_ok      <= 1'b0;
        step          <= 3'd1;
        step_timer    <= '0;
        state         <= S1_START;
      end else if (retrain && active && !busy) begin
        busy       <= 1'b1;
        done       <= 1'b0;
        step       <= 3'd5;
        step_timer <= '0;
        state      <= S5_BEGIN;
      end else if (busy && step != '0 && step_timer >= timeout[step - 3'd1]) begin
        // end a step on its time-out and go on
        timeout_flags[step - 3'd1] <= 1'b1;
        meas_req   <= 1'b0;
        cal_reg    <= '0;
        step_timer <= '0;
        case (step)
          3'd1: begin step <= 3'd2; state <= S2_START; end
          3'd2: begin step <= 3'd3; state <= S3_SET; end
          3'd3: begin step <= 3'd4; state <= S4_START; end
          3'd4: begin step <= 3'd5; state <= S5_BEGIN; end
          3'd5: begin
            // Put back a threshold caught in the middle of its scan.
            if (eye_scanning)
              for (int l = 0; l < LANES; l++) threshold_reg[l][eye_threshold] <= eye_base[l];
            eye_scanning <= 1'b0;
            step         <= 3'd6;
            phase_code   <= phase_before;
            state        <= S6_START;
          end
          default: state <= S_DONE;
        endcase
        if (step == 3'd6) begin
          busy      <= 1'b0;
          done      <= 1'b1;
          step      <= '0;
          completed <= completed + 16'd1;
        end
      end else begin
        case (state)
          S_IDLE, S_DONE: ;

          // take one reading on every lane
          S_MEAS_SETTLE:
            if (settle_count < settle) begin
              settle_count <= settle_count + 16'd1;
            end else if (all_ack_low) begin
              meas_req <= 1'b1;
              state    <= S_MEAS_WAIT;
            end
          S_MEAS_WAIT:
            if (all_ack_high) begin
              meas_req <= 1'b0;
              state    <= meas_return;
            end

          // pass one lane a cycle through the shared arithmetic
          S_LOOP: begin
            case (loop_op)
              OP_CAL_CHOOSE: begin
                if (loop_keep_r) trim_reg[loop_lane][cal_slicer] <= loop_cal_work;
                if (loop_cal_fail) cal_fail[loop_lane][cal_slicer] <= 1'b1;
                cal_reg[loop_lane][cal_slicer] <= 1'b0;
                if (step == 3'd2) level_cal_fraction[loop_lane][level_index] <= loop_fraction;
              end
              OP_READING:
                reading[loop_lane][level_index] <= {dac_work[loop_lane], loop_fraction};
              OP_METRIC:
                if (loop_better) begin
                  best_min[loop_lane]   <= loop_min;
                  best_range[loop_lane] <= loop_range;
                  best_code[loop_lane]  <= level_trim_reg[loop_lane];
                end
              OP_FINE_COMBINE:
                levels[loop_lane][level_index] <= loop_combined;
              OP_THRESHOLD:
                threshold_reg[loop_lane] <= loop_threshold;
              OP_RLM:
                level_fail[loop_lane] <= !loop_rlm_pass;
              default: ;
            endcase
            loop_lane <= loop_lane + 1'b1;
            if (loop_lane == LANE_BITS'(LANES - 1)) begin
              loop_lane <= '0;
              state     <= loop_return;
            end
          end

          // calibrate offsets by successive approximation, one slicer at a time
          S_CAL_START: begin
            cal_slicer <= cal_all ? 3'd0 : 3'(SWEEP);
            state      <= S_CAL_SLICER;
          end
          S_CAL_SLICER: begin
            cal_work    <= '0;
            meas_slicer <= cal_slicer;
            for (int l = 0; l < LANES; l++) cal_reg[l][cal_slicer] <= 1'b1;
            cal_bit <= 3'd5;
            state   <= S_CAL_TRIAL;
          end
          S_CAL_TRIAL: begin
            for (int l = 0; l < LANES; l++)
              trim_reg[l][cal_slicer] <= cal_work[l] | (6'd1 << cal_bit);
            settle_count <= '0;
            meas_return  <= S_CAL_DECIDE;
            state        <= S_MEAS_SETTLE;
          end
          S_CAL_DECIDE: begin
            // A mostly high output means the trip point is below ref, so the code goes up.
            for (int l = 0; l < LANES; l++)
              if (meas_ones[l] >= half) cal_work[l] <= cal_work[l] | (6'd1 << cal_bit);
            if (cal_bit == '0) begin
              state <= S_CAL_R;
            end else begin
              cal_bit <= cal_bit - 3'd1;
              state   <= S_CAL_TRIAL;
            end
          end
          S_CAL_R: begin
            for (int l = 0; l < LANES; l++) trim_reg[l][cal_slicer] <= cal_work[l];
            settle_count <= '0;
            meas_return  <= S_CAL_R_STORE;
            state        <= S_MEAS_SETTLE;
          end
          S_CAL_R_STORE: begin
            for (int l = 0; l < LANES; l++) begin
              cal_ones_r[l] <= meas_ones[l];
              if (cal_work[l] != 6'd63) trim_reg[l][cal_slicer] <= cal_work[l] + 6'd1;
            end
            settle_count <= '0;
            meas_return  <= S_CAL_CHOOSE;
            state        <= S_MEAS_SETTLE;
          end
          S_CAL_CHOOSE: begin
            loop_op     <= OP_CAL_CHOOSE;
            loop_return <= S_CAL_NEXT;
            state       <= S_LOOP;
          end
          S_CAL_NEXT:
            if (cal_all && cal_slicer != 3'd5) begin
              cal_slicer <= cal_slicer + 3'd1;
              state      <= S_CAL_SLICER;
            end else begin
              state <= cal_return;
            end

          // find the sweeping slicer's trip code on threshold 1, then its position within the code
          S_RD_START: begin
            dac_work    <= '0;
            meas_slicer <= 3'(SWEEP);
            read_bit    <= 4'd8;
            state    <= S_RD_TRIAL;
          end
          S_RD_TRIAL: begin
            for (int l = 0; l < LANES; l++)
              threshold_reg[l][1] <= dac_work[l] | (9'd1 << read_bit);
            settle_count <= '0;
            meas_return  <= S_RD_DECIDE;
            state        <= S_MEAS_SETTLE;
          end
          S_RD_DECIDE: begin
            for (int l = 0; l < LANES; l++)
              if (meas_ones[l] >= half) dac_work[l] <= dac_work[l] | (9'd1 << read_bit);
            if (read_bit == '0) begin
              state <= S_RD_M;
            end else begin
              read_bit <= read_bit - 4'd1;
              state    <= S_RD_TRIAL;
            end
          end
          S_RD_M: begin
            for (int l = 0; l < LANES; l++) threshold_reg[l][1] <= dac_work[l];
            settle_count <= '0;
            meas_return  <= S_RD_M_STORE;
            state        <= S_MEAS_SETTLE;
          end
          S_RD_M_STORE: begin
            for (int l = 0; l < LANES; l++) begin
              ones_m[l] <= meas_ones[l];
              if (dac_work[l] != 9'd511) threshold_reg[l][1] <= dac_work[l] + 9'd1;
            end
            settle_count <= '0;
            meas_return  <= S_RD_M1;
            state        <= S_MEAS_SETTLE;
          end
          S_RD_M1: begin
            loop_op     <= OP_READING;
            loop_return <= read_return;
            state       <= S_LOOP;
          end

          // step 1, calibrate every slicer at the nominal thresholds
          S1_START: begin
            tx_select      <= TX_PRBS;
            level_trim_reg <= {LANES{8'h88}};
            for (int l = 0; l < LANES; l++) threshold_reg[l] <= nominal_threshold;
            cal_all    <= 1'b1;
            cal_return <= S2_START;
            state      <= S_CAL_START;
          end

          // step 2, read the levels with one slicer and search the level trim
          S2_START: begin
            if (step == 3'd1) begin
              step       <= 3'd2;
              step_timer <= '0;
            end
            level_trim_reg <= {LANES{8'h88}};
            levels         <= '0;
            level_index    <= '0;
            state          <= S2_CAL_LEVEL;
          end
          S2_CAL_LEVEL: begin
            tx_select   <= TX_LEVEL;
            tx_level    <= level_index;
            read_return <= S2_CAL_AT_LEVEL;
            state       <= S_RD_START;
          end
          S2_CAL_AT_LEVEL: begin
            // Calibrate at a first reading of the level, because the level may sit well away
            // from its nominal code (the post tap compresses the levels, for example).
            for (int l = 0; l < LANES; l++) threshold_reg[l][1] <= reading[l][level_index][12:4];
            cal_all    <= 1'b0;
            cal_return <= S2_CAL_DONE;
            state      <= S_CAL_START;
          end
          S2_CAL_DONE: begin
            for (int l = 0; l < LANES; l++) begin
              level_cal_trim[l][level_index] <= trim_reg[l][SWEEP];
              level_cal_r[l][level_index]    <= cal_work[l];
            end
            if (!last_level) begin
              level_index <= next_level;
              state       <= S2_CAL_LEVEL;
            end else if (nrz) begin
              level_index <= '0;
              state       <= S2_NRZ_READ;
            end else begin
              state <= S2_SEARCH_START;
            end
          end
          S2_SEARCH_START: begin
            for (int l = 0; l < LANES; l++) begin
              best_min[l]   <= '0;
              best_range[l] <= 13'd1;
              best_code[l]  <= 8'h88;
            end
            field <= 1'b0;
            code  <= '0;
            state <= S2_CODE;
          end
          S2_CODE: begin
            for (int l = 0; l < LANES; l++)
              level_trim_reg[l] <= field ? {code, best_weight[l]} : {4'd8, code};
            level_index <= '0;
            state       <= S2_READ_LEVEL;
          end
          S2_READ_LEVEL: begin
            tx_select <= TX_LEVEL;
            tx_level  <= level_index;
            for (int l = 0; l < LANES; l++) trim_reg[l][SWEEP] <= level_cal_trim[l][level_index];
            read_return <= S2_READ_DONE;
            state       <= S_RD_START;
          end
          S2_READ_DONE:
            if (!last_level) begin
              level_index <= next_level;
              state       <= S2_READ_LEVEL;
            end else begin
              loop_op     <= OP_METRIC;
              loop_return <= S2_NEXT_CODE;
              state       <= S_LOOP;
            end
          S2_NEXT_CODE:
            if (code != 4'd15) begin
              code  <= code + 4'd1;
              state <= S2_CODE;
            end else if (!field) begin
              for (int l = 0; l < LANES; l++) best_weight[l] <= best_code[l][3:0];
              field <= 1'b1;
              code  <= '0;
              state <= S2_CODE;
            end else begin
              state <= S2_FINE_START;
            end
          S2_FINE_START: begin
            level_trim_reg <= best_code;
            level_index    <= '0;
            fine_upper     <= 1'b0;
            state          <= S2_FINE_READ;
          end
          S2_FINE_READ: begin
            tx_select <= TX_LEVEL;
            tx_level  <= level_index;
            for (int l = 0; l < LANES; l++)
              trim_reg[l][SWEEP] <= (fine_upper && level_cal_r[l][level_index] != 6'd63)
                                    ? level_cal_r[l][level_index] + 6'd1
                                    : level_cal_r[l][level_index];
            read_return <= S2_FINE_DONE;
            state       <= S_RD_START;
          end
          S2_FINE_DONE:
            if (!fine_upper) begin
              for (int l = 0; l < LANES; l++) fine_lower[l] <= reading[l][level_index];
              fine_upper <= 1'b1;
              state      <= S2_FINE_READ;
            end else begin
              fine_upper  <= 1'b0;
              loop_op     <= OP_FINE_COMBINE;
              loop_return <= S2_FINE_NEXT;
              state       <= S_LOOP;
            end
          S2_FINE_NEXT:
            if (!last_level) begin
              level_index <= next_level;
              state       <= S2_FINE_READ;
            end else begin
              loop_op     <= OP_RLM;
              loop_return <= S2_END;
              state       <= S_LOOP;
            end
          S2_NRZ_READ: begin
            tx_select <= TX_LEVEL;
            tx_level  <= level_index;
            for (int l = 0; l < LANES; l++) trim_reg[l][SWEEP] <= level_cal_trim[l][level_index];
            read_return <= S2_NRZ_DONE;
            state       <= S_RD_START;
          end
          S2_NRZ_DONE: begin
            for (int l = 0; l < LANES; l++) levels[l][level_index] <= reading[l][level_index];
            if (!last_level) begin
              level_index <= next_level;
              state       <= S2_NRZ_READ;
            end else begin
              state <= S2_END;
            end
          end
          S2_END: begin
            level_ok   <= 1'b1;
            tx_select  <= TX_PRBS;
            step       <= 3'd3;
            step_timer <= '0;
            state      <= S3_SET;
          end

          // step 3, set thresholds midway between the measured levels
          S3_SET: begin
            tx_select   <= TX_PRBS;
            loop_op     <= OP_THRESHOLD;
            loop_return <= S3_END;
            state       <= S_LOOP;
          end
          S3_END: begin
            step       <= 3'd4;
            step_timer <= '0;
            state      <= S4_START;
          end

          // step 4, calibrate every slicer again at its final threshold
          S4_START: begin
            tx_select  <= TX_PRBS;
            cal_all    <= 1'b1;
            cal_return <= S5_BEGIN;
            state      <= S_CAL_START;
          end

          // step 5, sweep the receive phase, centre the thresholds in the eyes there, and sweep again
          S5_BEGIN: begin
            if (step == 3'd4) begin
              step       <= 3'd5;
              step_timer <= '0;
            end
            eye_done <= 1'b0;
            state    <= S5_START;
          end
          S5_START: begin
            tx_select    <= TX_PRBS;
            phase_before <= phase_code;
            phase_pass   <= '0;
            sweep_code   <= '0;
            state        <= S5_CODE;
          end
          S5_CODE: begin
            phase_code   <= sweep_code;
            settle_count <= '0;
            meas_return  <= S5_RECORD;
            state        <= S_MEAS_SETTLE;
          end
          S5_RECORD: begin
            phase_pass[sweep_code] <= all_pass;
            sweep_code             <= sweep_code + PHASE_BITS'(1);
            if (sweep_code == LAST_CODE) begin
              scan_index  <= '0;
              run_length  <= '0;
              best_length <= '0;
              best_end    <= '0;
              state       <= S5_SCAN;
            end else begin
              state <= S5_CODE;
            end
          end
          S5_SCAN: begin
            // Scan the codes twice, so a window that wraps past the last code is counted whole.
            if (phase_pass[scan_index[PHASE_BITS-1:0]]) begin
              run_length <= run_next;
              if (run_next > best_length) begin
                best_length <= run_next;
                best_end    <= scan_index[PHASE_BITS-1:0];
              end
            end else begin
              run_length <= '0;
            end
            scan_index <= scan_index + (PHASE_BITS + 1)'(1);
            if (scan_index == LAST_SCAN) state <= S5_SET;
          end
          S5_SET: begin
            window_start  <= window_first;
            window_length <= best_length;
            phase_found   <= (best_length != '0);
            phase_code    <= (best_length == '0) ? phase_before : window_first + PHASE_BITS'(best_length >> 1);
            if (!eye_done && !nrz && best_length != '0) begin
              state <= S5_EYE_START;
            end else begin
              step       <= 3'd6;
              step_timer <= '0;
              state      <= S6_START;
            end
          end

          // Held levels differ from the PRBS eye centres by the other cursors (the post tap above
          // all), so each threshold is moved to the middle of its passing range at the phase found.
          S5_EYE_START: begin
            eye_threshold <= '0;
            state         <= S5_EYE_THRESHOLD;
          end
          S5_EYE_THRESHOLD: begin
            for (int l = 0; l < LANES; l++) begin
              eye_base[l] <= threshold_reg[l][eye_threshold];
              eye_run[l]  <= '0;
              eye_best[l] <= '0;
              eye_end[l]  <= '0;
            end
            eye_scanning <= 1'b1;
            eye_index    <= '0;
            state        <= S5_EYE_CODE;
          end
          S5_EYE_CODE: begin
            for (int l = 0; l < LANES; l++)
              threshold_reg[l][eye_threshold] <= offset_code(eye_base[l], eye_offset);
            settle_count <= '0;
            meas_return  <= S5_EYE_RECORD;
            state        <= S_MEAS_SETTLE;
          end
          S5_EYE_RECORD: begin
            for (int l = 0; l < LANES; l++)
              if (meas_errors[l] == '0) begin
                eye_run[l] <= eye_run[l] + 7'd1;
                if (eye_run[l] + 7'd1 > eye_best[l]) begin
                  eye_best[l] <= eye_run[l] + 7'd1;
                  eye_end[l]  <= eye_index;
                end
              end else begin
                eye_run[l] <= '0;
              end
            eye_index <= eye_index + 6'd1;
            state     <= (eye_index == 6'd63) ? S5_EYE_SET : S5_EYE_CODE;
          end
          S5_EYE_SET: begin
            for (int l = 0; l < LANES; l++)
              threshold_reg[l][eye_threshold] <= (eye_best[l] == '0) ? eye_base[l]
                                                 : offset_code(eye_base[l], eye_centre(eye_end[l], eye_best[l]));
            eye_scanning <= 1'b0;
            if (eye_threshold == 2'd2) begin
              // Calibrate again at the centred thresholds, because each slicer's offset moves with its
              // threshold and the calibration of step 4 was made where the thresholds were before the scan.
              eye_done   <= 1'b1;
              cal_all    <= 1'b1;
              cal_return <= S5_START;
              state      <= S_CAL_START;
            end else begin
              eye_threshold <= eye_threshold + 2'd1;
              state         <= S5_EYE_THRESHOLD;
            end
          end

          // step 6, check PRBS at the trained phase
          S6_START: begin
            tx_select    <= TX_PRBS;
            settle_count <= '0;
            meas_return  <= S6_RECORD;
            state        <= S_MEAS_SETTLE;
          end
          S6_RECORD: begin
            check_errors <= meas_errors;
            busy         <= 1'b0;
            done         <= 1'b1;
            step         <= '0;
            completed    <= completed + 16'd1;
            state        <= S_DONE;
          end

          default: state <= S_IDLE;
        endcase
      end
    end

endmodule
