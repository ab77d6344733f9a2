#include "figures.hpp"
#include "params.hpp"
#include "session.hpp"
#include "training.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <thread>
#include <mutex>
#include <vector>

using namespace cliveq;

namespace {

constexpr long cold_budget = 4000;
constexpr long wake_budget = 200;
constexpr long cold_cap = 8000;
constexpr long wake_cap = 400;
constexpr long sleep_cycles = 300;
constexpr int skew_steps = 8;
constexpr long reset_into_search = 600;

struct Miss {
    std::string reason;
};

struct Setup {
    std::string params_name;
    bool dead = false;
    bool stuck = false;
    LinkOptions link;
};

struct Case {
    std::string name;
    std::function<std::string()> run;
};

class Bench {
public:
    Bench(std::filesystem::path cases, bool synthetic) : cases_(std::move(cases)), synthetic_(synthetic) {}

    Params params(const std::string& name) const
    {
        const auto file = cases_ / (synthetic_ ? std::string("model_synthetic.txt") : name);
        try {
            return read_params(file.string());
        } catch (const ParamsError& error) {
            throw Miss{error.what()};
        }
    }

    std::filesystem::path cases_;
    bool synthetic_;
};

std::string cycles_text(const Training& training)
{
    return std::to_string(training.cycles) + " cycles";
}

// cold training, verified within its budget, then sleep and a fast wake-up within its own
std::string cold_and_wake(const Params& params, const LinkOptions& options, Codes* trained = nullptr)
{
    const Pattern pattern;
    Session session(params, pattern, options);
    session.reset();
    const Training cold = run_training(session, ctrl::cold, cold_cap);
    if (!cold.passed())
        throw Miss{"cold training: " + cold.verdict()};
    if (cold.cycles > cold_budget)
        throw Miss{"cold training took " + cycles_text(cold) + ", more than " + std::to_string(cold_budget)};
    if (trained)
        *trained = trained_codes(session);

    session.write(reg::ctrl, ctrl::sleep);
    session.run(sleep_cycles);
    if (!session.pd())
        throw Miss{"pd is low after the sleep command"};
    const Training wake = run_training(session, ctrl::wake, wake_cap);
    if (!wake.passed())
        throw Miss{"fast wake-up: " + wake.verdict()};
    if (wake.cycles > wake_budget)
        throw Miss{"fast wake-up took " + cycles_text(wake) + ", more than " + std::to_string(wake_budget)};
    return "cold " + cycles_text(cold) + ", wake " + cycles_text(wake) + ", strobe code " +
           std::to_string(session.link().strobe_code());
}

// calibration that cannot succeed must end in fail, and done must never be seen on the way
std::string must_fail(const Params& params, const Pattern& pattern, const LinkOptions& options)
{
    Session session(params, pattern, options);
    session.reset();
    session.write(reg::ctrl, ctrl::cold);
    for (long n = 1; n <= cold_cap; ++n) {
        session.cycle();
        if (session.done())
            throw Miss{"done asserted after " + std::to_string(n) + " cycles"};
        if (session.fail() && !session.busy()) {
            const Status status{static_cast<std::uint16_t>(session.read(reg::status))};
            return "fail after " + std::to_string(n) + " cycles in phase " + std::to_string(status.phase()) + " (" +
                   phase_name(status.phase()) + ")" + (status.timeout() ? ", time-out" : "");
        }
    }
    throw Miss{"neither fail nor done within " + std::to_string(cold_cap) + " cycles"};
}

// the trained code must lie within one code of the centre of a passing window
std::string centred(const Params& params, double skew_s, bool straddle = false)
{
    LinkOptions options;
    options.skew_s = skew_s;
    Codes codes;
    const std::string detail = cold_and_wake(params, options, &codes);
    const Pattern pattern;
    const std::vector<double> centres = window_centres(params, pattern, codes.tap, skew_s);
    if (centres.empty())
        throw Miss{"no passing window at the trained taps, so no centre to compare"};
    double nearest = centres.front();
    for (double centre : centres)
        if (std::fabs(centre - codes.strobe) < std::fabs(nearest - codes.strobe))
            nearest = centre;
    char text[160];
    std::snprintf(text, sizeof text, "skew %.1f ps, trained code %d, window centre %.2f", skew_s * 1e12, codes.strobe,
                  nearest);
    if (std::fabs(nearest - codes.strobe) > 1.0)
        throw Miss{text};

    // the case only counts if a window really lies across code 0
    if (straddle) {
        const bool across = std::any_of(centres.begin(), centres.end(), [](double c) { return std::fabs(c) < 4; });
        if (!across)
            throw Miss{std::string("no passing window lies across code 0 at the trained taps, ") + text};
    }
    return detail + ", " + text;
}

// controller resets while the strobe runs, at rest on the trained code and in the middle of the search, must
// never move the code presented with the update high by more than one code
std::string reset_while_running(const Params& params)
{
    const Pattern pattern;
    Session session(params, pattern, {});
    session.reset();
    const Training cold = run_training(session, ctrl::cold, cold_cap);
    if (!cold.passed())
        throw Miss{"cold training: " + cold.verdict()};
    const int trained = session.link().strobe_code();

    session.run(50);
    session.controller_reset();
    session.run(50);
    const int held = session.link().strobe_code();
    if (session.largest_update_step() > 1)
        throw Miss{"a reset at code " + std::to_string(trained) + " changed the code presented with the update high by " +
                   std::to_string(session.largest_update_step()) + " codes, the line now at code " +
                   std::to_string(held)};

    session.write(reg::ctrl, ctrl::cold);
    session.run(reset_into_search);
    const int moving = session.dly_code();
    session.controller_reset();
    session.run(50);
    const int stopped = session.link().strobe_code();
    if (session.largest_update_step() > 1)
        throw Miss{"a reset in the search at code " + std::to_string(moving) +
                   " changed the code presented with the update high by " +
                   std::to_string(session.largest_update_step()) + " codes"};

    const Training again = run_training(session, ctrl::cold, cold_cap);
    if (!again.passed())
        throw Miss{"cold training after the resets: " + again.verdict()};
    if (session.largest_update_step() > 1)
        throw Miss{"the cold training after the resets changed the code presented with the update high by " +
                   std::to_string(session.largest_update_step()) + " codes"};
    return "trained code " + std::to_string(trained) + ", held at " + std::to_string(held) +
           " through a reset, reset in the search at code " + std::to_string(moving) + " and held at " +
           std::to_string(stopped) + ", cold again in " + cycles_text(again) + " to code " +
           std::to_string(session.link().strobe_code()) + ", largest step with the update high " +
           std::to_string(session.largest_update_step());
}

Params dead(Params params)
{
    for (auto* row : {&params.pulse_victim_v, &params.pulse_aggressor_a_v, &params.pulse_aggressor_b_v,
                      &params.pad_victim_v, &params.pad_aggressor_a_v, &params.pad_aggressor_b_v})
        std::fill(row->begin(), row->end(), 0.0);
    return params;
}

std::vector<Case> cases(const Bench& bench)
{
    std::vector<Case> list;
    for (const char* corner : {"tt", "ss", "ff"})
        list.push_back({std::string("cold_wake_") + corner, [&bench, corner] {
                            return cold_and_wake(bench.params(std::string("params_") + corner + ".txt"), {});
                        }});

    list.push_back({"dead_channel", [&bench] {
                        return must_fail(dead(bench.params("params_tt.txt")), Pattern(), {});
                    }});
    list.push_back({"stuck_channel", [&bench] {
                        Pattern stuck;
                        stuck.stuck = true;
                        return must_fail(bench.params("params_tt.txt"), stuck, {});
                    }});
    // an all-zero stream also obeys the PRBS7 recursion, so a checker seeded on it must not pass it
    list.push_back({"stuck_channel_zero", [&bench] {
                        Pattern stuck;
                        stuck.stuck = true;
                        stuck.stuck_level = 0;
                        return must_fail(bench.params("params_tt.txt"), stuck, {});
                    }});
    list.push_back({"monitor_stuck", [&bench] {
                        LinkOptions options;
                        options.monitor_stuck = true;
                        return must_fail(bench.params("params_tt.txt"), Pattern(), options);
                    }});

    for (const char* corner : {"ss", "ff"})
        list.push_back({std::string("window_at_code_0_") + corner, [&bench, corner] {
                            const Params params = bench.params(std::string("params_") + corner + ".txt");
                            const Pattern pattern;
                            std::array<int, dq_bits> taps;
                            Codes probe;
                            probe.strobe = strobe_codes / 2;
                            taps.fill(link_figures(params, pattern, probe, {0.0, 0.0}).ideal_tap);
                            const double skew = skew_centring(params, pattern, taps, 0);
                            if (!std::isfinite(skew))
                                throw Miss{"no passing window to place on code 0"};
                            return centred(params, skew, true);
                        }});

    for (int step = 0; step < skew_steps; ++step)
        list.push_back({"skew_ff_" + std::to_string(step), [&bench, step] {
                            const Params params = bench.params("params_ff.txt");
                            return centred(params, params.ui_s * step / skew_steps);
                        }});

    for (const char* corner : {"tt", "ff"})
        list.push_back({std::string("reset_while_running_") + corner, [&bench, corner] {
                            return reset_while_running(bench.params(std::string("params_") + corner + ".txt"));
                        }});

    list.push_back({"wclk_stopped_in_pd", [&bench] {
                        LinkOptions options;
                        options.strobe_stops_in_pd = true;
                        return cold_and_wake(bench.params("params_tt.txt"), options);
                    }});
    return list;
}

}

int main(int argc, char** argv)
{
    std::filesystem::path folder;
    bool synthetic = false;
    int jobs = 1;
    std::string only;
    for (int i = 1; i < argc; ++i) {
        const std::string flag = argv[i];
        if (flag == "--cases" && i + 1 < argc)
            folder = argv[++i];
        else if (flag == "--synthetic")
            synthetic = true;
        else if (flag == "-j" && i + 1 < argc)
            jobs = std::max(1, std::atoi(argv[++i]));
        else if (flag == "--only" && i + 1 < argc)
            only = argv[++i];
        else {
            std::cerr << "usage: cliveq_logic_bench --cases DIR [-j N] [--only NAME] [--synthetic]\n";
            return 2;
        }
    }
    if (folder.empty() || !std::filesystem::is_directory(folder)) {
        std::cerr << "cliveq_logic_bench: --cases must name the folder of test cases\n";
        return 2;
    }

    const Bench bench(folder, synthetic);
    if (synthetic)
        std::cout << "note: every case runs on model_synthetic.txt, a hand-made input, not on the block runs\n";
    std::vector<Case> list;
    for (auto& item : cases(bench))
        if (only.empty() || item.name == only)
            list.push_back(item);

    // cases run on their own sessions, so they can share the cores
    std::vector<std::string> verdicts(list.size());
    std::mutex lock;
    std::size_t next = 0;
    auto worker = [&] {
        for (;;) {
            std::size_t index;
            {
                std::lock_guard<std::mutex> guard(lock);
                if (next >= list.size())
                    return;
                index = next++;
            }
            std::string verdict;
            try {
                const std::string detail = list[index].run();
                verdict = "pass\n  " + detail;
            } catch (const Miss& miss) {
                verdict = "miss (" + miss.reason + ")";
            } catch (const std::exception& error) {
                verdict = std::string("miss (error: ") + error.what() + ")";
            }
            std::lock_guard<std::mutex> guard(lock);
            verdicts[index] = verdict;
        }
    };
    std::vector<std::thread> threads;
    for (int n = 0; n < jobs; ++n)
        threads.emplace_back(worker);
    for (auto& thread : threads)
        thread.join();

    int failures = 0;
    for (std::size_t i = 0; i < list.size(); ++i) {
        std::cout << "case " << list[i].name << ": " << verdicts[i] << "\n";
        failures += verdicts[i].rfind("miss", 0) == 0;
    }
    std::cout << "failures = " << failures << "\n";
    std::cout << "cases = " << list.size() << "\n";
    return 0;
}
