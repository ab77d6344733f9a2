#include "session.hpp"

#include "Vbytelane.h"
#include "verilated.h"

#include <algorithm>
#include <cstdlib>
#include <sstream>

namespace cliveq {

const char* phase_name(int phase)
{
    static const char* names[] = {"idle",   "wake",  "restore", "check", "preset",
                                  "search", "adapt", "centre",  "verify", "done"};
    return phase >= 0 && phase < 10 ? names[phase] : "unknown";
}

Session::Session(const Params& params, const Pattern& pattern, const LinkOptions& options, double ctl_phase_s)
    : link_(params, pattern, options), context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vbytelane>(context_.get())), ctl_phase_s_(ctl_phase_s)
{
    top_->clk_ctl = 0;
    top_->wclk = 0;
    top_->rst_n = 0;
    top_->por_n = 0;
    top_->dq_word = 0;
    top_->mon_word = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->reg_write = 0;
    top_->reg_read = 0;
    top_->eval();
    outputs_to_link(0.0);
}

Session::~Session()
{
    top_->final();
}

bool Session::busy() const { return top_->busy; }
bool Session::done() const { return top_->done; }
bool Session::fail() const { return top_->fail; }
bool Session::pd() const { return top_->pd; }
int Session::tap_code(int dq) const { return static_cast<int>(top_->tap_code >> (6 * dq) & 63); }
int Session::ref_code(int dq) const { return static_cast<int>(top_->ref_code >> (8 * dq) & 255); }
int Session::dly_code() const { return top_->dly_code; }
bool Session::dly_load() const { return top_->dly_load; }

void Session::watch_update()
{
    if (!top_->dly_load)
        return;
    const int code = top_->dly_code;
    if (presented_ >= 0)
        largest_update_step_ = std::max(largest_update_step_, std::abs(code - presented_));
    presented_ = code;
}

void Session::outputs_to_link(double t)
{
    for (int dq = 0; dq < dq_bits; ++dq) {
        link_.set_tap(dq, tap_code(dq));
        link_.set_ref(dq, ref_code(dq));
    }
    link_.set_pd(top_->pd, t);
    watch_update();
}

void Session::strobe_event()
{
    const double t = odd_next_ ? link_.clk_o_time(edge_) : link_.clk_e_time(edge_);
    time_ = t;
    if (!odd_next_) {
        if (!link_.strobe_running(t)) {
            ++edge_;
            return;
        }
        link_.sample_even(edge_, t);

        // delay line update input through its synchroniser on the strobe
        load_sync_ = {static_cast<bool>(top_->dly_load), load_sync_[0], load_sync_[1]};

        // the word clock divides clk_e by four, and a word changes while it is low
        if (edge_ % 4 == 0) {
            top_->wclk = 1;
        } else if (edge_ % 4 == 2) {
            top_->wclk = 0;
            top_->dq_word = link_.last_word().data;
            top_->mon_word = link_.last_word().monitor;
        }
        top_->eval();
        odd_next_ = true;
        return;
    }

    link_.sample_odd(edge_, t);
    // the code moves into the line in the strobe's low phase
    if (load_sync_[2])
        link_.set_strobe_code(top_->dly_code);
    odd_next_ = false;
    ++edge_;
}

void Session::advance_to(double t)
{
    for (;;) {
        const double next = odd_next_ ? link_.clk_o_time(edge_) : link_.clk_e_time(edge_);
        if (next >= t)
            break;
        strobe_event();
    }
    time_ = t;
}

void Session::bus_cycle(Bus op, int address, int data)
{
    top_->reg_addr = op == Bus::poll ? reg::status : address;
    top_->reg_wdata = op == Bus::write ? data : 0;
    top_->reg_write = op == Bus::write;
    top_->reg_read = op != Bus::write;

    const double rise = ctl_phase_s_ + static_cast<double>(cycles_) * ctl_period_s;
    advance_to(rise);
    top_->clk_ctl = 1;
    top_->eval();
    outputs_to_link(rise);
    top_->reg_write = 0;
    top_->reg_read = 0;

    const double fall = rise + ctl_period_s / 2;
    advance_to(fall);
    top_->clk_ctl = 0;
    top_->eval();
    outputs_to_link(fall);
    ++cycles_;

    if (op != Bus::write) {
        last_read_ = top_->reg_rdata;
        if (op == Bus::poll || address == reg::status)
            status_.word = static_cast<std::uint16_t>(last_read_);
    }
    if (trace_)
        write_trace();
}

void Session::hold_reset(bool power_on, int cycles)
{
    top_->rst_n = 0;
    if (power_on)
        top_->por_n = 0;
    top_->eval();
    watch_update();
    run(cycles);
    top_->rst_n = 1;
    top_->por_n = 1;
    top_->eval();
    watch_update();
    run(cycles);
}

void Session::reset(int cycles)
{
    hold_reset(true, cycles);
}

void Session::controller_reset(int cycles)
{
    hold_reset(false, cycles);
}

void Session::cycle()
{
    bus_cycle(Bus::poll, reg::status, 0);
}

void Session::run(long cycles)
{
    for (long n = 0; n < cycles; ++n)
        cycle();
}

void Session::write(int address, int data)
{
    bus_cycle(Bus::write, address, data);
}

int Session::read(int address)
{
    bus_cycle(Bus::read, address, 0);
    return last_read_;
}

void Session::trace_to(std::ostream* out)
{
    trace_ = out;
    if (trace_) {
        *trace_ << "time_us,phase,strobe_code,line_code";
        for (int dq = 0; dq < dq_bits; ++dq)
            *trace_ << ",tap_" << dq;
        for (int dq = 0; dq < dq_bits; ++dq)
            *trace_ << ",ref_" << dq;
        *trace_ << ",pd,busy,done,fail\n";
        last_trace_.clear();
    }
}

void Session::write_trace()
{
    std::ostringstream row;
    row << status_.phase() << ',' << dly_code() << ',' << link_.strobe_code();
    for (int dq = 0; dq < dq_bits; ++dq)
        row << ',' << tap_code(dq);
    for (int dq = 0; dq < dq_bits; ++dq) {
        const int code = ref_code(dq);
        row << ',' << (code & 128 ? -(code & 127) : code);
    }
    row << ',' << pd() << ',' << busy() << ',' << done() << ',' << fail();
    if (row.str() == last_trace_)
        return;
    last_trace_ = row.str();
    *trace_ << time_ * 1e6 << ',' << last_trace_ << '\n';
}

}
