// Buffer model corner parameters
// Typed out by tools/model_table.py from the model bench of signoff sim signoff/tidbuf.toml model --corner tt,ss_hot,ss_cold,ff_cold (extracted core) on sources 3f809e5513df, 2026-12-25, which differ from these only in this table. Rerun it rather than edit.

package tidbuf_model_corners;

    function automatic real corner_gain_db(input logic [63:0] corner);
        if (corner == "tt") return 104.04;
        if (corner == "ss_hot") return 98.31;
        if (corner == "ss_cold") return 107.66;
        if (corner == "ff_cold") return 108.66;
        return 0.0;
    endfunction

    function automatic real corner_pole_hz(input logic [63:0] corner);
        if (corner == "tt") return 14.75;
        if (corner == "ss_hot") return 19.63;
        if (corner == "ss_cold") return 10.3;
        if (corner == "ff_cold") return 12.22;
        return 0.0;
    endfunction

    function automatic real corner_zero_hz(input logic [63:0] corner);
        if (corner == "tt") return -2.705e+07;
        if (corner == "ss_hot") return -4.842e+07;
        if (corner == "ss_cold") return -2.742e+07;
        if (corner == "ff_cold") return -2.459e+07;
        return 0.0;
    endfunction

    function automatic real corner_pair_hz(input logic [63:0] corner);
        if (corner == "tt") return 9.483e+06;
        if (corner == "ss_hot") return 5.396e+06;
        if (corner == "ss_cold") return 1.078e+07;
        if (corner == "ff_cold") return 1.484e+07;
        return 0.0;
    endfunction

    function automatic real corner_pair_q(input logic [63:0] corner);
        if (corner == "tt") return 0.7077;
        if (corner == "ss_hot") return 0.7400;
        if (corner == "ss_cold") return 0.6799;
        if (corner == "ff_cold") return 0.6765;
        return 0.0;
    endfunction

    function automatic real corner_slew_rise_v_us(input logic [63:0] corner);
        if (corner == "tt") return 1.373;
        if (corner == "ss_hot") return 1.125;
        if (corner == "ss_cold") return 1.267;
        if (corner == "ff_cold") return 1.603;
        return 0.0;
    endfunction

    function automatic real corner_slew_fall_v_us(input logic [63:0] corner);
        if (corner == "tt") return 1.385;
        if (corner == "ss_hot") return 1.109;
        if (corner == "ss_cold") return 1.185;
        if (corner == "ff_cold") return 1.661;
        return 0.0;
    endfunction

    function automatic real corner_offset_mv(input logic [63:0] corner);
        if (corner == "tt") return 0.3812;
        if (corner == "ss_hot") return 0.5346;
        if (corner == "ss_cold") return 0.7120;
        if (corner == "ff_cold") return 0.3369;
        return 0.0;
    endfunction

endpackage
