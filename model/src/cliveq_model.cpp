#include "figures.hpp"
#include "params.hpp"
#include "session.hpp"
#include "training.hpp"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

using namespace cliveq;

namespace {

struct Options {
    std::string params, out;
    double jitter_ps = 2.0;
    double skew_ps = 0.0;
    unsigned long seed = 1;
    long prbs_cycles = 2000;
    long sleep_cycles = 300;
    bool trace = false;
    bool scan = false;
    int scan_dq = 0;
    int scan_dly_first = 0, scan_dly_last = 127, scan_dly_step = 4;
    int scan_ref_first = -127, scan_ref_last = 127, scan_ref_step = 8;
    int scan_log2 = 7;
    int lane_dq = -1;
    int lane_first = 0, lane_last = 0;
    std::string lane_monitor;
};

constexpr long cold_limit = 20000;
constexpr long wake_limit = 8000;
constexpr long scan_limit = 2000000;

[[noreturn]] void usage(const std::string& why)
{
    std::cerr << "cliveq_model: " << why << "\n"
              << "usage: cliveq_model --params FILE --out DIR [--jitter-ps S] [--skew-ps T] [--seed N]\n"
              << "       [--prbs-cycles N] [--sleep-cycles N] [--trace] [--scan] [--scan-dq I]\n"
              << "       [--scan-dly FIRST:LAST] [--scan-dly-step N] [--scan-ref FIRST:LAST] [--scan-ref-step N]\n"
              << "       [--scan-log2 K] [--lane-dq I --lane-bits FIRST:LAST [--lane-monitor FILE]]\n";
    std::exit(2);
}

double number(const std::string& flag, const std::string& text)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0')
        usage(flag + " takes a number, not '" + text + "'");
    return value;
}

int integer(const std::string& flag, const std::string& text)
{
    const double value = number(flag, text);
    if (value != static_cast<int>(value))
        usage(flag + " takes an integer, not '" + text + "'");
    return static_cast<int>(value);
}

void range(const std::string& flag, const std::string& text, int& first, int& last)
{
    const auto colon = text.find(':');
    if (colon == std::string::npos)
        usage(flag + " takes FIRST:LAST");
    first = integer(flag, text.substr(0, colon));
    last = integer(flag, text.substr(colon + 1));
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        const std::string flag = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                usage(flag + " needs a value");
            return argv[++i];
        };
        if (flag == "--params")
            options.params = value();
        else if (flag == "--out")
            options.out = value();
        else if (flag == "--jitter-ps")
            options.jitter_ps = number(flag, value());
        else if (flag == "--skew-ps")
            options.skew_ps = number(flag, value());
        else if (flag == "--seed")
            options.seed = integer(flag, value());
        else if (flag == "--prbs-cycles")
            options.prbs_cycles = integer(flag, value());
        else if (flag == "--sleep-cycles")
            options.sleep_cycles = integer(flag, value());
        else if (flag == "--trace")
            options.trace = true;
        else if (flag == "--scan")
            options.scan = true;
        else if (flag == "--scan-dq")
            options.scan_dq = integer(flag, value());
        else if (flag == "--scan-dly")
            range(flag, value(), options.scan_dly_first, options.scan_dly_last);
        else if (flag == "--scan-dly-step")
            options.scan_dly_step = integer(flag, value());
        else if (flag == "--scan-ref")
            range(flag, value(), options.scan_ref_first, options.scan_ref_last);
        else if (flag == "--scan-ref-step")
            options.scan_ref_step = integer(flag, value());
        else if (flag == "--scan-log2")
            options.scan_log2 = integer(flag, value());
        else if (flag == "--lane-dq")
            options.lane_dq = integer(flag, value());
        else if (flag == "--lane-bits")
            range(flag, value(), options.lane_first, options.lane_last);
        else if (flag == "--lane-monitor")
            options.lane_monitor = value();
        else
            usage("unknown option " + flag);
    }
    if (options.params.empty() || options.out.empty())
        usage("--params and --out are required");
    if (options.jitter_ps < 0)
        usage("--jitter-ps must not be negative");
    if (options.prbs_cycles < 1 || options.sleep_cycles < 1)
        usage("--prbs-cycles and --sleep-cycles must be positive");
    auto inside = [](int v, int low, int high) { return v >= low && v <= high; };
    if (!inside(options.scan_dq, 0, dq_bits - 1) || !inside(options.scan_dly_first, 0, 127) ||
        !inside(options.scan_dly_last, 0, 127) || !inside(options.scan_dly_step, 1, 15) ||
        !inside(options.scan_ref_first, -127, 127) || !inside(options.scan_ref_last, -127, 127) ||
        !inside(options.scan_ref_step, 1, 15) || !inside(options.scan_log2, 0, 15))
        usage("a scan setting lies outside its register field");
    if (options.lane_dq != -1 && !inside(options.lane_dq, 0, dq_bits - 1))
        usage("--lane-dq must name a DQ from 0 to " + std::to_string(dq_bits - 1));
    if (options.lane_dq != -1 && (options.lane_first < 0 || options.lane_last <= options.lane_first ||
                                  options.lane_last - options.lane_first > 2 * prbs_period))
        usage("--lane-bits must give FIRST:LAST with 0 <= FIRST < LAST <= FIRST + " + std::to_string(2 * prbs_period));
    if (!options.lane_monitor.empty() && options.lane_dq == -1)
        usage("--lane-monitor needs --lane-dq");
    return options;
}

int sign_magnitude(int value)
{
    return value < 0 ? 128 | -value : value;
}

int signed_code(int code)
{
    return code & 128 ? -(code & 127) : code;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

struct ModelFailure {
    std::string why;
};

[[noreturn]] void fail(const std::string& why)
{
    throw ModelFailure{why};
}

void scan(Session& session, const Options& options, const std::filesystem::path& file)
{
    session.write(reg::scan_dly, options.scan_dly_first | options.scan_dly_last << 8);
    session.write(reg::scan_ref, sign_magnitude(options.scan_ref_first) | sign_magnitude(options.scan_ref_last) << 8);
    session.write(reg::scan_step, options.scan_dly_step | options.scan_ref_step << 8);
    session.write(reg::scan_cfg, options.scan_dq | options.scan_log2 << 4);
    session.write(reg::ctrl, ctrl::scan);

    std::ofstream out(file);
    out << "strobe_code,ref_code,errors\n";
    bool seen_busy = false;
    long points = 0;
    for (long n = 0;; ++n) {
        if (n > scan_limit)
            fail("the margin scan did not finish within " + std::to_string(scan_limit) + " cycles");
        session.cycle();
        const Status status = session.status();
        seen_busy = seen_busy || status.scan_busy();
        if (status.scan_ready()) {
            const int point = session.read(reg::scan_point);
            const int count = session.read(reg::scan_count);
            out << (point & 127) << ',' << signed_code(point >> 8 & 255) << ',' << count << '\n';
            ++points;
        } else if (seen_busy && !status.scan_busy()) {
            break;
        }
        if (status.fail())
            fail("the margin scan ended in the fail status");
    }
    if (points == 0)
        fail("the margin scan gave no point");
    print("scan_points", static_cast<double>(points));
}

// the trained codes and the lane's eye, read by the lane bench
void write_codes(const std::filesystem::path& file, const Params& params, const Pattern& pattern, const Codes& codes,
                 const Options& options, double lane_eye_v)
{
    std::ofstream out(file);
    out << "# cliveq_model codes at corner " << params.corner << "\n";
    out << "strobe_code " << codes.strobe << "\n";
    out << "tap_code";
    for (int code : codes.tap)
        out << ' ' << code;
    out << "\nref_code";
    for (int code : codes.ref)
        out << ' ' << signed_code(code);
    out << "\npattern_offset";
    for (int offset : pattern.offsets)
        out << ' ' << offset;
    out << "\n";
    if (options.lane_dq >= 0) {
        char text[64];
        std::snprintf(text, sizeof text, "%.9g", lane_eye_v);
        out << "lane_dq " << options.lane_dq << "\nlane_bits " << options.lane_first << ' ' << options.lane_last
            << "\nlane_eye_height_v " << text << "\n";
    }
    out.close();
    if (!out)
        fail("cannot write " + file.string());
}

// bit and signed reference code of each lane monitor bit, one pair a line
std::vector<std::pair<long, int>> read_lane_monitor(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        fail(path + ": cannot open the lane monitor bits");
    std::vector<std::pair<long, int>> requests;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first[0] == '#')
            continue;
        std::istringstream pair(line);
        long bit = 0;
        int code = 0;
        std::string extra;
        if (!(pair >> bit >> code) || (pair >> extra))
            fail(path + ":" + std::to_string(number) + ": a line must hold a bit and a reference code");
        requests.emplace_back(bit, code);
    }
    if (requests.empty())
        fail(path + ": no lane monitor bits");
    return requests;
}

void write_lane_monitor(const std::filesystem::path& file, const Params& params, int dq,
                        const std::vector<MonitorBit>& bits)
{
    std::ofstream out(file);
    out << "# cliveq_model lane monitor bits of DQ " << dq << " at corner " << params.corner << "\n";
    out << "# bit code data level_v threshold_v\n";
    char text[96];
    for (const MonitorBit& bit : bits) {
        std::snprintf(text, sizeof text, "%ld %d %d %.9g %.9g\n", bit.bit, bit.code, bit.data, bit.level_v,
                      bit.threshold_v);
        out << text;
    }
    out.close();
    if (!out)
        fail("cannot write " + file.string());
}

}

int run_model(const Options& options)
{
    Params params;
    try {
        params = read_params(options.params);
    } catch (const ParamsError& error) {
        fail(error.what());
    }
    std::filesystem::create_directories(options.out);
    const std::filesystem::path out(options.out);

    Pattern pattern;
    LinkOptions link_options;
    link_options.jitter_rms_s = options.jitter_ps * 1e-12;
    link_options.skew_s = options.skew_ps * 1e-12;
    link_options.seed = options.seed;

    std::printf("corner = %s\n", params.corner.c_str());
    print("jitter_rms_ps", options.jitter_ps);
    print("noise_rms_mv", params.noise_v_rms * 1e3);
    print("monitor_noise_rms_mv", params.monitor_noise_v_rms * 1e3);
    print("monitor_kick_mv", params.monitor_kick_v * 1e3);
    print("skew_ps", options.skew_ps);
    print("seed", static_cast<double>(options.seed));

    print("summer_tau_ps", params.summer_tau_s * 1e12);
    print("summer_fit_rms_mv", params.summer_fit_rms_v * 1e3);
    const OnesLevel ones = ones_level(params);
    print("ones_level_low_mv", ones.low_v * 1e3);
    print("ones_level_high_mv", ones.high_v * 1e3);

    Session session(params, pattern, link_options);
    std::ofstream trace;
    if (options.trace) {
        trace.open(out / "trace.csv");
        session.trace_to(&trace);
    }

    // cold training from reset
    session.reset();
    const Training cold = run_training(session, ctrl::cold, cold_limit);
    if (!cold.passed())
        fail("cold training: " + cold.verdict());
    const Codes codes = trained_codes(session);
    if (session.dly_code() != codes.strobe)
        fail("the delay line holds code " + std::to_string(codes.strobe) + " but the logic drives " +
             std::to_string(session.dly_code()));
    // a reference at either end of its range means the level was never reached
    for (int dq = 0; dq < dq_bits; ++dq) {
        const int magnitude = codes.ref[dq] & 127;
        if (magnitude == 0 || magnitude == 127)
            fail("the trained reference code of DQ " + std::to_string(dq) + " sits at magnitude " +
                 std::to_string(magnitude) + ", the end of its range");
    }
    print("cold_train_us", cold.seconds * 1e6);
    print("cold_train_cycles", static_cast<double>(cold.cycles));

    // prbs check at the trained codes
    session.write(reg::ctrl, ctrl::clear);
    session.link().clear_counts();
    session.run(options.prbs_cycles);
    long errors = 0;
    for (int dq = 0; dq < dq_bits; ++dq)
        errors += session.read(reg::errors + dq);
    const long words = session.read(reg::words);
    const long link_bits = session.link().decisions(), link_errors = session.link().decision_errors();
    if (options.scan)
        scan(session, options, out / "scan_map.csv");

    // sleep and fast wake-up
    session.write(reg::ctrl, ctrl::sleep);
    session.run(options.sleep_cycles);
    if (!session.pd())
        fail("pd is low after the sleep command");
    const Training wake = run_training(session, ctrl::wake, wake_limit);
    if (!wake.passed())
        fail("fast wake-up: " + wake.verdict());
    print("retrain_us", wake.seconds * 1e6);
    print("retrain_cycles", static_cast<double>(wake.cycles));

    // figures at the trained codes
    const LinkFigures figures = link_figures(params, pattern, codes, {link_options.jitter_rms_s, link_options.skew_s});
    print("strobe_code", codes.strobe);
    print("ui_codes", session.read(reg::ui_codes) & 255);
    for (int dq = 0; dq < dq_bits; ++dq)
        print("tap_code_" + std::to_string(dq), codes.tap[dq]);
    for (int dq = 0; dq < dq_bits; ++dq)
        print("ref_code_" + std::to_string(dq), signed_code(codes.ref[dq]));
    print("ideal_tap_code", figures.ideal_tap);
    print("post_cursor_mv", figures.post_cursor_v * 1e3);
    print("post_cursor_ones_mv", figures.post_cursor_ones_v * 1e3);
    print("post_cursor_zeros_mv", figures.post_cursor_zeros_v * 1e3);
    print("lms_tap_error_codes", figures.tap_error_codes);
    print("lms_worst_dq", figures.worst_tap_dq);
    print("eye_height_mv", figures.eye_height_v * 1e3);
    print("eye_width_ui", figures.eye_width_ui);
    print("eye_worst_dq", figures.worst_eye_dq);
    print("timing_margin_ui", figures.timing_margin_ui);
    print("prbs_errors", static_cast<double>(errors));
    print("prbs_bits", static_cast<double>(words * 16 * dq_bits));
    print("link_bit_errors", static_cast<double>(link_errors));
    print("link_bits", static_cast<double>(link_bits));

    // the lane's dq on the lane's bits
    double lane_eye_v = 0;
    if (options.lane_dq >= 0) {
        lane_eye_v = lane_eye_height_v(params, pattern, codes, options.lane_dq, options.lane_first, options.lane_last);
        print("lane_eye_height_mv", lane_eye_v * 1e3);
    }
    write_codes(out / "codes.txt", params, pattern, codes, options, lane_eye_v);
    if (!options.lane_monitor.empty())
        write_lane_monitor(out / "lane_monitor.txt", params, options.lane_dq,
                           lane_monitor_bits(params, pattern, codes, options.lane_dq,
                                             read_lane_monitor(options.lane_monitor)));

    return 0;
}

int main(int argc, char** argv)
{
    const Options options = parse(argc, argv);
    try {
        return run_model(options);
    } catch (const ModelFailure& failure) {
        std::fflush(stdout);
        std::cerr << "cliveq_model: " << failure.why << "\n";
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::cerr << "cliveq_model: " << error.what() << "\n";
    }
    return 1;
}
