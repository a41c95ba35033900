`timescale 1ns/1ps

// Sequencer for the Humvert PUF array.
module puf_ctrl #(
  parameter int WAIT_RAMP   = 96,
  parameter int DIS_CYCLES  = 64,
  parameter int WAKE_CYCLES = 8
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        PWRUP,
  input  logic        TM,
  input  logic        SCAN_IN,
  input  logic [15:0] Q,
  output logic        SCAN_OUT,
  output logic        SCAN_VALID,
  output logic        DONE,
  output logic        FAIL,
  output logic        HDR_ON,
  output logic        DIS,
  output logic        WL_PARK,
  output logic        SLEEP,
  output logic        HOLD_EN,
  output logic        ACLK,
  output logic        RD,
  output logic        WR,
  output logic [3:0]  ROW,
  output logic [15:0] D
);

  typedef enum logic [3:0] {
    DISCHARGE,
    IDLE,
    RAMP,
    WB_READ,
    WB_WRITE,
    WB_VERIFY,
    OUT_READ,
    OUT_SHIFT,
    IN_WRITE,
    PASS_END,
    HOLD,
    WAKE
  } state_t;

  state_t      state;
  logic [7:0]  count;       // WAIT_RAMP, DIS_CYCLES and WAKE_CYCLES must stay below 256

  // The periphery wakes inside the ramp, at count WAIT_RAMP - WAKE_CYCLES - 2, so the ramp must be
  // longer than the wake-up; a count outside 8 bits would wrap and leave SLEEP high at the first access.
  // WL_PARK rises at count DIS_CYCLES - 3, which needs three cycles of discharge.
  if (WAKE_CYCLES < 1 || DIS_CYCLES < 3 || WAIT_RAMP > 255 || DIS_CYCLES > 255 ||
      WAIT_RAMP < WAKE_CYCLES + 2) begin : g_parameters
    $error("puf_ctrl: need 1 <= WAKE_CYCLES, WAKE_CYCLES + 2 <= WAIT_RAMP <= 255 and 3 <= DIS_CYCLES <= 255");
  end
  logic        test_mode;
  logic [15:0] row_data;
  logic [15:0] shift_data;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  // PWRUP must stay low for at least 4 cycles. A shorter low can pass between two
  // samples and leave the hold with a stale DONE, which is outside the pin rules.
  logic [1:0] pwrup_sync;
  logic [1:0] tm_sync;
  logic       pwrup;
  logic       tm;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      pwrup_sync <= 2'b00;
      tm_sync    <= 2'b00;
    end else begin
      pwrup_sync <= {pwrup_sync[0], PWRUP};
      tm_sync    <= {tm_sync[0], TM};
    end

  assign pwrup = pwrup_sync[1];
  assign tm    = tm_sync[1];

  // SEQUENCER
  logic [15:0] sensed;
  logic        scan_bit;

  // Test mode shifts the raw row out and the tester's bits in, normal mode the re-inverted row
  assign sensed   = test_mode ? Q : ~Q;
  assign scan_bit = test_mode & SCAN_IN;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      state      <= DISCHARGE;
      count      <= '0;
      test_mode  <= 1'b0;
      row_data   <= '0;
      shift_data <= '0;
      DIS        <= 1'b1;
      WL_PARK    <= 1'b0;
      SLEEP      <= 1'b0;
      HOLD_EN    <= 1'b0;
      HDR_ON     <= 1'b0;
      RD         <= 1'b0;
      WR         <= 1'b0;
      ROW        <= '0;
      D          <= '0;
      SCAN_OUT   <= 1'b0;
      SCAN_VALID <= 1'b0;
      DONE       <= 1'b0;
      FAIL       <= 1'b0;
    end else if (!pwrup && state == RAMP) begin
      // The periphery sleeps through most of the ramp, so the discharge waits for a whole wake-up
      state      <= WAKE;
      count      <= '0;
      SLEEP      <= 1'b0;
    end else if (!pwrup && state != DISCHARGE && state != IDLE && state != HOLD && state != WAKE) begin
      // PWRUP low leaves an awake use for the discharge window at once
      state      <= DISCHARGE;
      count      <= '0;
      row_data   <= '0;
      shift_data <= '0;
      DIS        <= 1'b1;
      HDR_ON     <= 1'b0;
      RD         <= 1'b0;
      WR         <= 1'b0;
      ROW        <= '0;
      D          <= '0;
      SCAN_OUT   <= 1'b0;
      SCAN_VALID <= 1'b0;
      DONE       <= 1'b0;
      FAIL       <= 1'b0;
    end else begin
      case (state)

        // discharge window, word lines parked for its last two cycles and the one after
        DISCHARGE:
          if (count == 8'(DIS_CYCLES - 1)) begin
            state <= IDLE;
            count <= '0;
            DIS   <= 1'b0;
          end else begin
            count <= count + 8'd1;
            if (count == 8'(DIS_CYCLES - 3))
              WL_PARK <= 1'b1;
          end

        // Idle sleeps from the cycle after the discharge. The rail ramps with the periphery
        // still asleep, so no bit line, word line or driver moves while the cells resolve.
        // The ramp may start only on the first edge of idle, while WL_PARK is still high, because
        // the cells' starting state depends on the time since DIS fell. A later PWRUP wakes the
        // periphery for a fresh discharge, which then starts the ramp.
        IDLE: begin
          SLEEP   <= 1'b1;
          WL_PARK <= 1'b0;
          if (pwrup && WL_PARK) begin
            state     <= RAMP;
            count     <= '0;
            test_mode <= tm;
            HDR_ON    <= 1'b1;
          end else if (pwrup) begin
            state <= WAKE;
            count <= '0;
            SLEEP <= 1'b0;
          end
        end

        // VDDP comes up before any driver moves. A wake-up always ends in the discharge, even
        // if PWRUP is high again by then.
        WAKE:
          if (count == 8'(WAKE_CYCLES - 1)) begin
            state  <= DISCHARGE;
            count  <= '0;
            DIS    <= 1'b1;
            HDR_ON <= 1'b0;
          end else begin
            count <= count + 8'd1;
          end

        // rail ramp, then the periphery wakes WAKE_CYCLES before the first access
        RAMP:
          if (count == 8'(WAIT_RAMP - 1)) begin
            if (test_mode) state <= OUT_READ;
            else           state <= WB_READ;
            count <= '0;
            ROW   <= '0;
            RD    <= 1'b1;
          end else begin
            count <= count + 8'd1;
            if (count == 8'(WAIT_RAMP - WAKE_CYCLES - 2))
              SLEEP <= 1'b0;
          end

        // write-back of the inverse
        WB_READ: begin
          state    <= WB_WRITE;
          row_data <= Q;
          D        <= ~Q;
          RD       <= 1'b0;
          WR       <= 1'b1;
        end

        WB_WRITE: begin
          state <= WB_VERIFY;
          D     <= '0;
          WR    <= 1'b0;
          RD    <= 1'b1;
        end

        WB_VERIFY: begin
          if (Q != ~row_data)
            FAIL <= 1'b1;
          ROW   <= ROW + 4'd1;
          if (ROW == 4'd15) state <= OUT_READ;
          else              state <= WB_READ;
        end

        // shift-out, and shift-in in test mode
        OUT_READ: begin
          state      <= OUT_SHIFT;
          count      <= '0;
          shift_data <= sensed;
          SCAN_OUT   <= sensed[0];
          SCAN_VALID <= 1'b1;
          RD         <= 1'b0;
        end

        OUT_SHIFT:
          if (count == 8'd15) begin
            count      <= '0;
            SCAN_OUT   <= 1'b0;
            SCAN_VALID <= 1'b0;
            if (test_mode) begin
              state      <= IN_WRITE;
              shift_data <= '0;
              D          <= {SCAN_IN, shift_data[15:1]};
              WR         <= 1'b1;
            end else if (ROW == 4'd15) begin
              // SLEEP rises with DONE, because CLK may stop as soon as DONE is high. ROW returns
              // to 0, so that no input into the sleeping periphery stays high through the hold.
              state      <= HOLD;
              ROW        <= '0;
              row_data   <= '0;
              shift_data <= '0;
              DONE       <= 1'b1;
              SLEEP      <= 1'b1;
              HOLD_EN    <= 1'b1;
            end else begin
              state      <= OUT_READ;
              shift_data <= '0;
              ROW        <= ROW + 4'd1;
              RD         <= 1'b1;
            end
          end else begin
            count      <= count + 8'd1;
            shift_data <= {scan_bit, shift_data[15:1]};
            SCAN_OUT   <= shift_data[1];
          end

        // test mode write of the shifted-in row
        IN_WRITE: begin
          D  <= '0;
          WR <= 1'b0;
          if (ROW == 4'd15) begin
            state <= PASS_END;
            DONE  <= 1'b1;
          end else begin
            state <= OUT_READ;
            ROW   <= ROW + 4'd1;
            RD    <= 1'b1;
          end
        end

        PASS_END: begin
          state <= OUT_READ;
          ROW   <= '0;
          RD    <= 1'b1;
          DONE  <= 1'b0;
        end

        // hold until PWRUP falls, then wake for the discharge
        HOLD:
          if (!pwrup) begin
            state <= WAKE;
            count <= '0;
            SLEEP <= 1'b0;
            HOLD_EN <= 1'b0;
            DONE  <= 1'b0;
            FAIL  <= 1'b0;
          end

        default: ;

      endcase
    end
  end

  // ACCESS CLOCK GATE
  logic access;
  logic access_latched;

  assign access = RD | WR;

  always_latch
    if (CLK)
      access_latched <= access;

  // ACLK idles high and follows CLK low only in the second half of an access cycle.
  // The reset term forces it high at once, even inside an access window.
  assign ACLK = CLK | ~access_latched | ~reset_n;

endmodule
