// ==============================================================================
// transistor_lane.h  -  trained state and waveform for the transistor lane
// ==============================================================================
#pragma once

#include <string>

#include "bench.h"

void transistor_lane(const Params& p, const LogicFactory& factory, const std::string& pattern_path,
                     const std::string& out_path, Report& report);
