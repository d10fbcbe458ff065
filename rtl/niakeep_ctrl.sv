// Access register, canary search and sleep sequencer of the Niakeep macro.
`timescale 1ns / 1ps

module niakeep_ctrl #(
  parameter logic [4:0] RESET_CODE = 5'd31  // code held from reset until the first calibration
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CS,
  input  logic        WE,
  input  logic        CAL,
  input  logic        SLEEP,
  input  logic        CMP,
  input  logic        TIMER_DONE,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  input  logic [15:0] DOUT,
  output logic        ACC,
  output logic        WR,
  output logic        CANSEL,
  output logic [3:0]  RA,
  output logic [15:0] WD,
  output logic        HOLD,
  output logic        ISO,
  output logic        PGH_EN,
  output logic        PSW_EN,
  output logic        REG_EN,
  output logic        DIS_EN,
  output logic        TIMER_RUN,
  output logic        SKEW_EN,
  output logic [4:0]  DC,
  output logic [4:0]  CODE,
  output logic        READY,
  output logic        SLEEP_ACK,
  output logic        CAL_DONE,
  output logic        CAL_FAIL
);

  // WAITS IN CLK CYCLES
  // The discharge, settling and canary exposure are timed by the always-on hold timer, with CLK stopped.
  localparam logic [7:0] BIAS_WAIT  = 8'd5;   // regulator bias start-up before PSW opens
  localparam logic [7:0] VDDP_WAIT  = 8'd2;    // VDDP is up within 1 ns of PGH_EN at every corner
  localparam logic [7:0] VDDAR_WAIT = 8'd5;

  localparam logic [4:0]  SAFE_CODE = 5'd31;
  localparam logic [15:0] WEAK_WORD = 16'hFFFF;

  typedef enum logic [3:0] {
    IDLE, LEAVE, SKEW_SETTLE, WRITE, BIAS, TIMED, ASLEEP, WAKE, VDDP_UP, VDDAR_UP, RELEASE, READ
  } state_t;

  state_t      state;
  logic [7:0]  count;
  logic        reset_meta, reset_sync;
  logic        cmp_meta, cmp_sync;
  logic        done_meta, done_sync;
  logic        calibrating, armed, aborted, confirming;
  logic [4:0]  low, high, trial;

  // RESET SYNCHRONISER
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {reset_sync, reset_meta} <= 2'b00;
    else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  // CMP AND TIMER SYNCHRONISERS
  always_ff @(posedge CLK or negedge reset_sync)
    if (!reset_sync) {cmp_sync, cmp_meta, done_sync, done_meta} <= 4'b0000;
    else             {cmp_sync, cmp_meta, done_sync, done_meta} <= {cmp_meta, CMP, done_meta, TIMER_DONE};

  // SEARCH STEP
  logic        pass;
  logic [4:0]  next_low, next_high, next_trial;
  assign pass       = &DOUT;
  assign next_low   = pass ? low : trial + 5'd1;
  assign next_high  = pass ? trial : high;
  assign next_trial = 5'(({1'b0, next_low} + {1'b0, next_high}) >> 1);

  // SEQUENCER
  // Reset holds the macro in sleep at RESET_CODE, because a reset inside a hold must never leave the array
  // unsupplied. With the discharge off the regulator can only raise VDDAR. The restore runs after the release.
  always_ff @(posedge CLK or negedge reset_sync) begin
    if (!reset_sync) begin
      state       <= WAKE;
      count       <= '0;
      ACC         <= 1'b0;
      WR          <= 1'b0;
      CANSEL      <= 1'b0;
      RA          <= '0;
      WD          <= '0;
      HOLD        <= 1'b1;
      ISO         <= 1'b1;
      PGH_EN      <= 1'b0;
      PSW_EN      <= 1'b0;
      REG_EN      <= 1'b1;
      DIS_EN      <= 1'b0;
      TIMER_RUN   <= 1'b0;
      SKEW_EN     <= 1'b0;
      DC          <= RESET_CODE;
      CODE        <= RESET_CODE;
      READY       <= 1'b0;
      SLEEP_ACK   <= 1'b0;
      CAL_DONE    <= 1'b0;
      CAL_FAIL    <= 1'b0;
      calibrating <= 1'b0;
      armed       <= 1'b1;
      aborted     <= 1'b0;
      confirming  <= 1'b0;
      low         <= '0;
      high        <= SAFE_CODE;
      trial       <= '0;
    end else begin
      count <= count + 8'd1;
      DC    <= calibrating ? trial : CODE;
      if (!CAL) armed <= 1'b1;

      case (state)
        IDLE: begin
          ACC    <= READY & CS;
          WR     <= READY & CS & WE;
          CANSEL <= 1'b0;
          if (READY & CS) begin
            RA <= ADDR;
            WD <= DIN;
          end

          // An access taken at this edge still runs in the LEAVE cycle.
          if (CAL && armed) begin
            READY       <= 1'b0;
            CAL_DONE    <= 1'b0;
            CAL_FAIL    <= 1'b0;
            SKEW_EN     <= 1'b1;
            calibrating <= 1'b1;
            armed       <= 1'b0;
            aborted     <= 1'b0;
            confirming  <= 1'b0;
            low         <= '0;
            high        <= SAFE_CODE;
            trial       <= SAFE_CODE >> 1;
            state       <= LEAVE;
          end else if (SLEEP) begin
            READY <= 1'b0;
            state <= LEAVE;
          end else begin
            READY <= 1'b1;
          end
        end

        LEAVE: begin
          if (calibrating) begin
            ACC       <= 1'b0;
            WR        <= 1'b0;
            TIMER_RUN <= 1'b1;
            state     <= SKEW_SETTLE;
          end else begin
            ACC    <= 1'b0;
            WR     <= 1'b0;
            HOLD   <= 1'b1;
            ISO    <= 1'b1;
            PGH_EN <= 1'b0;
            REG_EN <= 1'b1;
            count  <= '0;
            state  <= BIAS;
          end
        end

        // The skew lines pull NBIAS down when they switch on, and the leaker current needs several
        // microseconds to recover. One timer length passes, with CLK stopped, before the first trial.
        SKEW_SETTLE:
          if (done_sync) begin
            TIMER_RUN <= 1'b0;
            ACC       <= 1'b1;
            WR        <= 1'b1;
            CANSEL    <= 1'b1;
            WD        <= WEAK_WORD;
            state     <= WRITE;
          end

        WRITE: begin
          ACC    <= 1'b0;
          WR     <= 1'b0;
          CANSEL <= 1'b0;
          HOLD   <= 1'b1;
          ISO    <= 1'b1;
          PGH_EN <= 1'b0;
          REG_EN <= 1'b1;
          count  <= '0;
          state  <= BIAS;
        end

        // HOLD ENTRY
        // A sleep request withdrawn during entry restores at once. The hold timer gives the clock back as
        // soon as SLEEP falls outside calibration.
        BIAS:
          if (!calibrating && !SLEEP) begin
            PGH_EN <= 1'b1;
            count  <= '0;
            state  <= VDDP_UP;
          end else if (count == BIAS_WAIT - 8'd1) begin
            PSW_EN    <= 1'b0;
            DIS_EN    <= 1'b1;
            TIMER_RUN <= 1'b1;
            state     <= TIMED;
          end

        // CLK may stop until the timer ends. The regulator has latched CMP at the trip by then, so a low
        // CMP means that the discharge never reached the code.
        TIMED:
          if (!calibrating && !SLEEP) begin
            DIS_EN    <= 1'b0;
            TIMER_RUN <= 1'b0;
            PGH_EN    <= 1'b1;
            count     <= '0;
            state     <= VDDP_UP;
          end else if (done_sync) begin
            DIS_EN    <= 1'b0;
            TIMER_RUN <= 1'b0;
            count     <= '0;
            if (!cmp_sync) CAL_FAIL <= 1'b1;
            if (calibrating) begin
              aborted <= !cmp_sync;
              PGH_EN  <= 1'b1;
              state   <= VDDP_UP;
            end else begin
              SLEEP_ACK <= 1'b1;
              state     <= ASLEEP;
            end
          end

        // Nothing here may depend on the clock after SLEEP_ACK, since CLK may stop.
        ASLEEP:
          if (!SLEEP) begin
            SLEEP_ACK <= 1'b0;
            PGH_EN    <= 1'b1;
            count     <= '0;
            state     <= VDDP_UP;
          end

        // RESTORE
        WAKE: begin
          PGH_EN <= 1'b1;
          count  <= '0;
          state  <= VDDP_UP;
        end

        VDDP_UP:
          if (count == VDDP_WAIT - 8'd1) begin
            PSW_EN <= 1'b1;
            REG_EN <= 1'b0;
            count  <= '0;
            state  <= VDDAR_UP;
          end

        VDDAR_UP:
          if (count == VDDAR_WAIT - 8'd1) begin
            HOLD  <= 1'b0;
            ISO   <= 1'b0;
            state <= RELEASE;
          end

        RELEASE:
          if (calibrating && !aborted) begin
            ACC    <= 1'b1;
            CANSEL <= 1'b1;
            state  <= READ;
          end else begin
            if (calibrating) begin
              CODE        <= SAFE_CODE;
              CAL_DONE    <= 1'b1;
              SKEW_EN     <= 1'b0;
              calibrating <= 1'b0;
            end
            READY <= 1'b1;
            state <= IDLE;
          end

        // CANARY CHECK
        // DOUT is taken at the edge that ends the read cycle.
        READ: begin
          ACC    <= 1'b0;
          CANSEL <= 1'b0;
          if (confirming || next_low == next_high && next_low == SAFE_CODE) begin
            CODE        <= (confirming && pass) ? trial : SAFE_CODE;
            CAL_FAIL    <= !(confirming && pass);
            CAL_DONE    <= 1'b1;
            SKEW_EN     <= 1'b0;
            calibrating <= 1'b0;
            READY       <= 1'b1;
            state       <= IDLE;
          end else begin
            low    <= next_low;
            high   <= next_high;
            ACC    <= 1'b1;
            WR     <= 1'b1;
            CANSEL <= 1'b1;
            WD     <= WEAK_WORD;
            state  <= WRITE;
            if (next_low == next_high) begin
              confirming <= 1'b1;
              trial      <= next_low + 5'd1;
            end else begin
              trial <= next_trial;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
