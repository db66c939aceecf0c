module regs (
    input  logic        ckr,
    input  logic        rstb,
    input  logic [3:0]  host_address,
    input  logic [15:0] host_data,
    input  logic        host_write,
    output logic [15:0] host_read_data,

    input  logic [15:0] status_phe,
    input  logic [7:0]  status_fine,
    input  logic [15:0] status_integral,
    input  logic [4:0]  status_flags,

    output logic [3:0]  fcw,
    output logic [5:0]  mode,
    output logic [4:0]  band,
    output logic [7:0]  preset_fine,
    output logic [15:0] preset_integral,
    output logic [15:0] dco_gain,
    output logic [15:0] tdc_norm,
    output logic [9:0]  high_half_period,
    output logic [11:0] phase_offset,
    output logic [3:0]  open_lead,
    output logic [3:0]  start_skip
);

    localparam logic [3:0] AddressFcw = 4'd0;
    localparam logic [3:0] AddressMode = 4'd1;
    localparam logic [3:0] AddressBand = 4'd2;
    localparam logic [3:0] AddressPresetFine = 4'd3;
    localparam logic [3:0] AddressPresetIntegral = 4'd4;
    localparam logic [3:0] AddressDcoGain = 4'd5;
    localparam logic [3:0] AddressTdcNorm = 4'd6;
    localparam logic [3:0] AddressHalfPeriod = 4'd7;
    localparam logic [3:0] AddressPhaseOffset = 4'd8;
    localparam logic [3:0] AddressOpenLead = 4'd9;
    localparam logic [3:0] AddressStartSkip = 4'd10;
    localparam logic [3:0] AddressStatusPhe = 4'd11;
    localparam logic [3:0] AddressStatusFine = 4'd12;
    localparam logic [3:0] AddressStatusIntegral = 4'd13;
    localparam logic [3:0] AddressStatusFlags = 4'd14;

    // host port synchroniser
    logic [3:0]  address_meta, address_sync;
    logic [15:0] data_meta, data_sync;
    logic        write_meta, write_sync, write_last;
    logic        write;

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
            mode <= 6'b011000;
            band <= 5'd16;
            preset_fine <= 8'd128;
            preset_integral <= 16'h0000;
            dco_gain <= 16'd18304;
            tdc_norm <= 16'd2490;
            high_half_period <= 10'd211;
            phase_offset <= 12'd1024;
            open_lead <= 4'd3;
            start_skip <= 4'd2;
        end else if (write) begin
            case (address_sync)
                AddressFcw: fcw <= data_sync[3:0];
                AddressMode: mode <= data_sync[5:0];
                AddressBand: band <= data_sync[4:0];
                AddressPresetFine: preset_fine <= data_sync[7:0];
                AddressPresetIntegral: preset_integral <= data_sync;
                AddressDcoGain: dco_gain <= data_sync;
                AddressTdcNorm: tdc_norm <= data_sync;
                AddressHalfPeriod: high_half_period <= data_sync[9:0];
                AddressPhaseOffset: phase_offset <= data_sync[11:0];
                AddressOpenLead: open_lead <= data_sync[3:0];
                AddressStartSkip: start_skip <= data_sync[3:0];
                default: ;
            endcase
        end
    end

    // read-back
    always_comb begin
        case (address_sync)
            AddressFcw: host_read_data = {12'h000, fcw};
            AddressMode: host_read_data = {10'h000, mode};
            AddressBand: host_read_data = {11'h000, band};
            AddressPresetFine: host_read_data = {8'h00, preset_fine};
            AddressPresetIntegral: host_read_data = preset_integral;
            AddressDcoGain: host_read_data = dco_gain;
            AddressTdcNorm: host_read_data = tdc_norm;
            AddressHalfPeriod: host_read_data = {6'h00, high_half_period};
            AddressPhaseOffset: host_read_data = {4'h0, phase_offset};
            AddressOpenLead: host_read_data = {12'h000, open_lead};
            AddressStartSkip: host_read_data = {12'h000, start_skip};
            AddressStatusPhe: host_read_data = status_phe;
            AddressStatusFine: host_read_data = {8'h00, status_fine};
            AddressStatusIntegral: host_read_data = status_integral;
            AddressStatusFlags: host_read_data = {11'h000, status_flags};
            default: host_read_data = 16'h0000;
        endcase
    end

endmodule
