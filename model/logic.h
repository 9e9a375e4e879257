// ==============================================================================
// logic.h  -  pins of the training logic as the model drives them
// ==============================================================================
#pragma once

#include <cstdint>
#include <functional>
#include <memory>

#include "registers.h"

struct LogicInputs {
    bool     ref_clk = false;
    bool     rst_n   = false;
    bool     fbclk   = false;
    bool     rclk    = false;
    uint8_t  rdata   = 0;
    bool     vlow    = false;
    bool     vhigh   = false;
    bool     psel    = false;
    bool     penable = false;
    bool     pwrite  = false;
    uint8_t  paddr   = 0;
    uint32_t pwdata  = 0;
};

struct LogicOutputs {
    uint8_t  band        = 0;
    bool     half        = false;
    bool     en          = false;
    bool     cp_en       = false;
    bool     sel         = false;
    bool     fll_up      = false;
    bool     fll_dn      = false;
    bool     park        = false;
    uint16_t rx_word     = 0;
    bool     rx_word_clk = false;
    bool     rx_valid    = false;
    bool     lock        = false;
    uint32_t prdata      = 0;
    bool     pready      = false;
    bool     pslverr     = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(const LogicInputs& in, LogicOutputs& out) = 0;
};

using LogicFactory = std::function<std::unique_ptr<Logic>()>;
