// ==============================================================================
// train.h  -  lock, relock, tracking and jitter runs of the model
// ==============================================================================
#pragma once

#include "bench.h"

void train(const Params& p, const LogicFactory& factory, Report& report);
