// ==============================================================================
// verilated_logic.cpp  -  incleva_logic through Verilator
// ==============================================================================
#include "verilated_logic.h"

#include <verilated.h>

#include "Vincleva_logic.h"

struct VerilatedLogic::Model {
    VerilatedContext context;
    Vincleva_logic   top{&context};
};

VerilatedLogic::VerilatedLogic() : model_(std::make_unique<Model>()) {}

VerilatedLogic::~VerilatedLogic() { model_->top.final(); }

void VerilatedLogic::eval(const LogicInputs& in, LogicOutputs& out) {
    Vincleva_logic& top = model_->top;
    top.ref_clk_i = in.ref_clk;
    top.rst_ni    = in.rst_n;
    top.fbclk_i   = in.fbclk;
    top.rclk_i    = in.rclk;
    top.rdata_i   = in.rdata;
    top.vlow_i    = in.vlow;
    top.vhigh_i   = in.vhigh;
    top.psel_i    = in.psel;
    top.penable_i = in.penable;
    top.pwrite_i  = in.pwrite;
    top.paddr_i   = in.paddr;
    top.pwdata_i  = in.pwdata;
    top.eval();

    out.band        = top.band_o;
    out.half        = top.half_o;
    out.en          = top.en_o;
    out.cp_en       = top.cp_en_o;
    out.sel         = top.sel_o;
    out.fll_up      = top.fll_up_o;
    out.fll_dn      = top.fll_dn_o;
    out.park        = top.park_o;
    out.rx_word     = top.rx_word_o;
    out.rx_word_clk = top.rx_word_clk_o;
    out.rx_valid    = top.rx_valid_o;
    out.lock        = top.lock_o;
    out.prdata      = top.prdata_o;
    out.pready      = top.pready_o;
    out.pslverr     = top.pslverr_o;
}
