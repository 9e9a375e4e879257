// ==============================================================================
// verilated_logic.h  -  incleva_logic through Verilator
// ==============================================================================
#pragma once

#include <memory>

#include "logic.h"

class VerilatedLogic : public Logic {
public:
    VerilatedLogic();
    ~VerilatedLogic() override;
    void eval(const LogicInputs& in, LogicOutputs& out) override;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};
