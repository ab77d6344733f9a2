#include "training.hpp"

namespace cliveq {

std::string Training::verdict() const
{
    if (!finished)
        return "the logic neither finished nor failed within " + std::to_string(cycles) + " cycles";
    if (status.fail())
        return std::string("fail status in phase ") + std::to_string(status.phase()) + " (" +
               phase_name(status.phase()) + ")" + (status.timeout() ? " after a time-out" : "");
    if (status.fallback())
        return "done, but only after falling back to cold training";
    if (!status.done())
        return "the logic left busy without done or fail";
    return "done";
}

Training run_training(Session& session, int command, long limit_cycles)
{
    Training training;
    session.write(reg::ctrl, command);
    bool seen_busy = session.busy();
    for (long n = 1; n <= limit_cycles; ++n) {
        session.cycle();
        seen_busy = seen_busy || session.busy();
        if (seen_busy && !session.busy() && (session.done() || session.fail())) {
            training.finished = true;
            training.cycles = n;
            break;
        }
    }
    if (!training.finished)
        training.cycles = limit_cycles;
    training.seconds = training.cycles * Session::ctl_period_s;
    training.status.word = static_cast<std::uint16_t>(session.read(reg::status));
    return training;
}

Codes trained_codes(Session& session)
{
    Codes codes;
    codes.strobe = session.link().strobe_code();
    for (int dq = 0; dq < dq_bits; ++dq) {
        codes.tap[dq] = session.tap_code(dq);
        codes.ref[dq] = session.ref_code(dq);
    }
    return codes;
}

}
