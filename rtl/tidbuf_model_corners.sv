// Buffer model corner parameters
// Typed out by tools/model_table.py from the model bench of signoff run signoff/tidbuf.toml on commit 3834ee9, 2026-12-24. Rerun it rather than edit.

package tidbuf_model_corners;

    function automatic real corner_gain_db(input logic [63:0] corner);
        if (corner == "tt") return 110.21;
        if (corner == "ss_hot") return 103.26;
        if (corner == "ss_cold") return 112.80;
        if (corner == "ff_cold") return 113.45;
        return 0.0;
    endfunction

    function automatic real corner_pole_hz(input logic [63:0] corner);
        if (corner == "tt") return 9.215;
        if (corner == "ss_hot") return 14.23;
        if (corner == "ss_cold") return 7.198;
        if (corner == "ff_cold") return 8.972;
        return 0.0;
    endfunction

    function automatic real corner_zero_hz(input logic [63:0] corner);
        if (corner == "tt") return -3.434e+07;
        if (corner == "ss_hot") return 1.574e+08;
        if (corner == "ss_cold") return -3.151e+07;
        if (corner == "ff_cold") return -2.865e+07;
        return 0.0;
    endfunction

    function automatic real corner_pair_hz(input logic [63:0] corner);
        if (corner == "tt") return 1.622e+07;
        if (corner == "ss_hot") return 7.266e+06;
        if (corner == "ss_cold") return 2.444e+07;
        if (corner == "ff_cold") return 3.165e+07;
        return 0.0;
    endfunction

    function automatic real corner_pair_q(input logic [63:0] corner);
        if (corner == "tt") return 0.6100;
        if (corner == "ss_hot") return 0.7644;
        if (corner == "ss_cold") return 0.5560;
        if (corner == "ff_cold") return 0.4470;
        return 0.0;
    endfunction

    function automatic real corner_slew_rise_v_us(input logic [63:0] corner);
        if (corner == "tt") return 2.141;
        if (corner == "ss_hot") return 1.877;
        if (corner == "ss_cold") return 1.564;
        if (corner == "ff_cold") return 2.253;
        return 0.0;
    endfunction

    function automatic real corner_slew_fall_v_us(input logic [63:0] corner);
        if (corner == "tt") return 1.647;
        if (corner == "ss_hot") return 1.359;
        if (corner == "ss_cold") return 1.461;
        if (corner == "ff_cold") return 1.91;
        return 0.0;
    endfunction

    function automatic real corner_offset_mv(input logic [63:0] corner);
        if (corner == "tt") return 0.7989;
        if (corner == "ss_hot") return 0.8493;
        if (corner == "ss_cold") return 0.7951;
        if (corner == "ff_cold") return 0.7836;
        return 0.0;
    endfunction

endpackage
