// Self-checking cases of the logic closed around the loop model
#pragma once

#include <string>

#include "params.hpp"

namespace comiro {

// Runs every case (or the one named ONLY) and prints each failed check; returns the failures
int run_cases(const Params& params, const std::string& only);

}  // namespace comiro
