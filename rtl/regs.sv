/*
| address | name | access | reset | bits | meaning |
|---|---|---|---|---|---|
| 0 | fcw | read/write | 10 | 3:0 | frequency command word, 7 to 11 |
| 1 | mode | read/write | 0x0001 | 3:0 | bit 0 run, bit 1 override, bit 2 standby (taken from acquisition or lock), bit 3 wake (a write with it set leaves standby, clears bits 2 and 3 and reads back 0) |
| 2 | override_band | read/write | 16 | 4:0 | band used in override mode |
| 3 | preset_fine | read/write | 128 | 7:0 | fine code held until alignment in override mode |
| 4 | preset_integral | read/write | 0 | 15:0 | integrator start in override mode, fine LSBs, signed Q8.8 |
| 5 | override_dco_gain | read/write | 0 | 15:0 | f_R / K_DCO in fine LSBs per UI a reference cycle, Q9.7 |
| 6 | override_tdc_norm | read/write | 0 | 15:0 | TDC step over the ckv period, Q0.16 |
| 7 | override_high_half | read/write | 0 | 9:0 | ckv high half period in TDC steps, Q6.4 |
| 8 | override_low_half | read/write | 0 | 9:0 | ckv low half period in TDC steps, Q6.4 |
| 9 | phase_offset | read/write | 1024 | 11:0 | fractional part of PHR, UI in Q0.12 |
| 10 | open_lead | read/write | 3 | 3:0 | ckv cycles between the window opening and the count the logic expects at fref |
| 11 | start_skip | read/write | 0 | 3:0 | reference cycles after acquisition starts before alignment may happen |
| 12 | bypass_hold | read/write | 48 | 7:0 | reference cycles that the header filter's bypass stays closed after band search's last band switch, and after park's release at wake |
| 13 | wake_settle | read/write | 24 | 7:0 | reference cycles that park stays high at wake while the bias and receiver settle |
| 16 | status | read | | 8:0 | bit 0 locked, 1 failed, 2 tracking, 3 saturated, 4 no edge in the last code, 5 calibrated, 6 override gains written, 7 standby, 8 waking (park or the closed bypass of a wake) |
| 17 | state | read | 0 | 3:0 | sequencer state: 0 idle, 1 bias settle, 2 band search, 3 bypass release, 4 calibration, 5 acquisition, 6 lock, 7 failed, 8 restart, 9 standby, 10 wake settle, 11 wake release |
| 18 | phe | read | 0 | 15:0 | last valid PHE, UI in signed Q4.12 |
| 19 | fine | read | 128 | 7:0 | fine code |
| 20 | integral | read | 0 | 15:0 | integrator, fine LSBs in signed Q8.8 |
| 21 | band | read | 16 | 4:0 | band in use |
| 22 | measured_dco_gain | read | 0 | 15:0 | f_R / K_DCO from calibration, Q9.7 |
| 23 | measured_tdc_norm | read | 0 | 15:0 | TDC step over the ckv period from calibration, Q0.16 |
| 24 | measured_high_half | read | 0 | 9:0 | ckv high half period from calibration, TDC steps in Q6.4 |
| 25 | measured_low_half | read | 0 | 9:0 | ckv low half period from calibration, TDC steps in Q6.4 |
| 26 | measured_period | read | 0 | 10:0 | ckv period from calibration, TDC steps in Q7.4 |
*/
module regs (
    input  logic        ckr,
    input  logic        rstb,
    input  logic [4:0]  host_address,
    input  logic [15:0] host_data,
    input  logic        host_write,
    output logic [15:0] host_read_data,

    input  logic [8:0]  status_flags,
    input  logic [3:0]  status_state,
    input  logic [15:0] status_phe,
    input  logic [7:0]  status_fine,
    input  logic [15:0] status_integral,
    input  logic [4:0]  status_band,
    input  logic [15:0] measured_dco_gain,
    input  logic [15:0] measured_tdc_norm,
    input  logic [9:0]  measured_high_half,
    input  logic [9:0]  measured_low_half,

    output logic [3:0]  fcw,
    output logic [3:0]  mode,
    output logic [4:0]  override_band,
    output logic [7:0]  preset_fine,
    output logic [15:0] preset_integral,
    output logic [15:0] override_dco_gain,
    output logic [15:0] override_tdc_norm,
    output logic [9:0]  override_high_half,
    output logic [9:0]  override_low_half,
    output logic [11:0] phase_offset,
    output logic [3:0]  open_lead,
    output logic [3:0]  start_skip,
    output logic [7:0]  bypass_hold,
    output logic [7:0]  wake_settle,
    output logic        wake,
    output logic [3:0]  gains_written
);

    localparam logic [4:0] AddressFcw = 5'd0;
    localparam logic [4:0] AddressMode = 5'd1;
    localparam logic [4:0] AddressOverrideBand = 5'd2;
    localparam logic [4:0] AddressPresetFine = 5'd3;
    localparam logic [4:0] AddressPresetIntegral = 5'd4;
    localparam logic [4:0] AddressOverrideDcoGain = 5'd5;
    localparam logic [4:0] AddressOverrideTdcNorm = 5'd6;
    localparam logic [4:0] AddressOverrideHighHalf = 5'd7;
    localparam logic [4:0] AddressOverrideLowHalf = 5'd8;
    localparam logic [4:0] AddressPhaseOffset = 5'd9;
    localparam logic [4:0] AddressOpenLead = 5'd10;
    localparam logic [4:0] AddressStartSkip = 5'd11;
    localparam logic [4:0] AddressBypassHold = 5'd12;
    localparam logic [4:0] AddressWakeSettle = 5'd13;
    localparam logic [4:0] AddressStatus = 5'd16;
    localparam logic [4:0] AddressState = 5'd17;
    localparam logic [4:0] AddressPhe = 5'd18;
    localparam logic [4:0] AddressFine = 5'd19;
    localparam logic [4:0] AddressIntegral = 5'd20;
    localparam logic [4:0] AddressBand = 5'd21;
    localparam logic [4:0] AddressMeasuredDcoGain = 5'd22;
    localparam logic [4:0] AddressMeasuredTdcNorm = 5'd23;
    localparam logic [4:0] AddressMeasuredHighHalf = 5'd24;
    localparam logic [4:0] AddressMeasuredLowHalf = 5'd25;
    localparam logic [4:0] AddressMeasuredPeriod = 5'd26;

    // host port synchroniser
    logic [4:0]  address_meta, address_sync;
    logic [15:0] data_meta, data_sync;
    logic        write_meta, write_sync, write_last;
    logic        write;
    logic [10:0] measured_period;

    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb) begin
            address_meta <= '0;
            address_sync <= '0;
            data_meta <= '0;
            data_sync <= '0;
            write_meta <= 1'b0;
            write_sync <= 1'b0;
            write_last <= 1'b0;
        end else begin
            address_meta <= host_address;
            address_sync <= address_meta;
            data_meta <= host_data;
            data_sync <= data_meta;
            write_meta <= host_write;
            write_sync <= write_meta;
            write_last <= write_sync;
        end
    end

    assign write = write_sync && !write_last;

    // settings
    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb) begin
            fcw <= 4'd10;
            mode <= 4'b0001;
            override_band <= 5'd16;
            preset_fine <= 8'd128;
            preset_integral <= '0;
            override_dco_gain <= '0;
            override_tdc_norm <= '0;
            override_high_half <= '0;
            override_low_half <= '0;
            phase_offset <= 12'd1024;
            open_lead <= 4'd3;
            start_skip <= '0;
            bypass_hold <= 8'd48;
            wake_settle <= 8'd24;
            wake <= 1'b0;
            gains_written <= '0;
        end else if (write) begin
            wake <= address_sync == AddressMode && data_sync[3];
            case (address_sync)
                AddressFcw: fcw <= data_sync[3:0];
                AddressMode: mode <= data_sync[3] ? {2'b00, data_sync[1:0]} : data_sync[3:0];
                AddressOverrideBand: override_band <= data_sync[4:0];
                AddressPresetFine: preset_fine <= data_sync[7:0];
                AddressPresetIntegral: preset_integral <= data_sync;
                AddressOverrideDcoGain: begin
                    override_dco_gain <= data_sync;
                    gains_written[0] <= 1'b1;
                end
                AddressOverrideTdcNorm: begin
                    override_tdc_norm <= data_sync;
                    gains_written[1] <= 1'b1;
                end
                AddressOverrideHighHalf: begin
                    override_high_half <= data_sync[9:0];
                    gains_written[2] <= 1'b1;
                end
                AddressOverrideLowHalf: begin
                    override_low_half <= data_sync[9:0];
                    gains_written[3] <= 1'b1;
                end
                AddressPhaseOffset: phase_offset <= data_sync[11:0];
                AddressOpenLead: open_lead <= data_sync[3:0];
                AddressStartSkip: start_skip <= data_sync[3:0];
                AddressBypassHold: bypass_hold <= data_sync[7:0];
                AddressWakeSettle: wake_settle <= data_sync[7:0];
                default: ;
            endcase
        end else begin
            wake <= 1'b0;
        end
    end

    assign measured_period = {1'b0, measured_high_half} + {1'b0, measured_low_half};

    // read-back
    always_comb begin
        case (address_sync)
            AddressFcw: host_read_data = {12'h000, fcw};
            AddressMode: host_read_data = {12'h000, mode};
            AddressOverrideBand: host_read_data = {11'h000, override_band};
            AddressPresetFine: host_read_data = {8'h00, preset_fine};
            AddressPresetIntegral: host_read_data = preset_integral;
            AddressOverrideDcoGain: host_read_data = override_dco_gain;
            AddressOverrideTdcNorm: host_read_data = override_tdc_norm;
            AddressOverrideHighHalf: host_read_data = {6'h00, override_high_half};
            AddressOverrideLowHalf: host_read_data = {6'h00, override_low_half};
            AddressPhaseOffset: host_read_data = {4'h0, phase_offset};
            AddressOpenLead: host_read_data = {12'h000, open_lead};
            AddressStartSkip: host_read_data = {12'h000, start_skip};
            AddressBypassHold: host_read_data = {8'h00, bypass_hold};
            AddressWakeSettle: host_read_data = {8'h00, wake_settle};
            AddressStatus: host_read_data = {7'h00, status_flags};
            AddressState: host_read_data = {12'h000, status_state};
            AddressPhe: host_read_data = status_phe;
            AddressFine: host_read_data = {8'h00, status_fine};
            AddressIntegral: host_read_data = status_integral;
            AddressBand: host_read_data = {11'h000, status_band};
            AddressMeasuredDcoGain: host_read_data = measured_dco_gain;
            AddressMeasuredTdcNorm: host_read_data = measured_tdc_norm;
            AddressMeasuredHighHalf: host_read_data = {6'h00, measured_high_half};
            AddressMeasuredLowHalf: host_read_data = {6'h00, measured_low_half};
            AddressMeasuredPeriod: host_read_data = {5'h00, measured_period};
            default: host_read_data = 16'h0000;
        endcase
    end

endmodule
