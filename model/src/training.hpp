#pragma once

#include "figures.hpp"
#include "session.hpp"

#include <string>

namespace cliveq {

struct Training {
    bool finished = false;
    Status status;
    long cycles = 0;
    double seconds = 0;
    std::string verdict() const;
    bool passed() const { return finished && status.done() && !status.fail() && !status.fallback(); }
};

// writes the command and runs until the logic leaves busy with done or fail, or the limit passes
Training run_training(Session& session, int command, long limit_cycles);

Codes trained_codes(Session& session);

}
