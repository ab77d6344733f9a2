#pragma once

#include "link.hpp"

#include <cstdint>
#include <memory>
#include <ostream>

class Vbytelane;
class VerilatedContext;

namespace cliveq {

namespace reg {
constexpr int ctrl = 0x00, status = 0x01, dly = 0x02, ui_codes = 0x04, tap = 0x08, ref = 0x10, errors = 0x20,
              words = 0x28, cycles = 0x29, scan_dly = 0x30, scan_ref = 0x31, scan_step = 0x32, scan_cfg = 0x33,
              scan_point = 0x34, scan_count = 0x35;
}

namespace ctrl {
constexpr int cold = 1 << 0, wake = 1 << 1, sleep = 1 << 2, scan = 1 << 3, clear = 1 << 4, abort = 1 << 5;
}

struct Status {
    std::uint16_t word = 0;
    bool busy() const { return word & 1; }
    bool done() const { return word >> 1 & 1; }
    bool fail() const { return word >> 2 & 1; }
    bool fallback() const { return word >> 3 & 1; }
    int phase() const { return word >> 4 & 15; }
    bool scan_busy() const { return word >> 8 & 1; }
    bool scan_ready() const { return word >> 9 & 1; }
    bool timeout() const { return word >> 11 & 1; }
};

const char* phase_name(int phase);

// the Verilated byte-lane logic closed around the link, advanced edge by edge in time order
class Session {
public:
    Session(const Params& params, const Pattern& pattern, const LinkOptions& options, double ctl_phase_s = 3.1e-9);
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    static constexpr double ctl_period_s = 10e-9;

    // power-on reset, which also clears the strobe code, and the controller reset alone
    void reset(int cycles = 8);
    void controller_reset(int cycles = 8);
    void cycle();
    void run(long cycles);
    void write(int address, int data);
    int read(int address);

    long cycles() const { return cycles_; }
    Status status() const { return status_; }
    bool busy() const;
    bool done() const;
    bool fail() const;
    bool pd() const;
    int tap_code(int dq) const;
    int ref_code(int dq) const;
    int dly_code() const;
    bool dly_load() const;

    // largest change between successive codes presented with the update high
    int largest_update_step() const { return largest_update_step_; }
    Link& link() { return link_; }

    void trace_to(std::ostream* out);

private:
    enum class Bus { poll, read, write };
    void bus_cycle(Bus op, int address, int data);
    void advance_to(double t);
    void strobe_event();
    void outputs_to_link(double t);
    void write_trace();
    void watch_update();
    void hold_reset(bool power_on, int cycles);

    Link link_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vbytelane> top_;
    double ctl_phase_s_;
    double time_ = 0;
    long cycles_ = 0;
    int last_read_ = 0;
    Status status_;

    long edge_ = 0;
    bool odd_next_ = false;
    std::array<bool, 3> load_sync_{};
    int presented_ = -1;
    int largest_update_step_ = 0;

    std::ostream* trace_ = nullptr;
    std::string last_trace_;
};

}
