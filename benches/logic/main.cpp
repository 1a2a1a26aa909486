// Logic bench: vistap_logic on the lane model, driven by the C bring-up code, one case a run.
// The bench owns time: it steps PCLK and CK312 edge by edge and turns the C code's register
// calls into APB transfers.
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include <verilated.h>

#include "Vbench_top.h"

extern "C" {
#include "vistap.h"
}

namespace {

constexpr uint64_t PCLK_HALF_PS = 5000;
constexpr uint64_t CK312_HALF_PS = 1600;
constexpr uint64_t CK312_PERIOD_PS = 2 * CK312_HALF_PS;
constexpr uint64_t UI_PS = 100;
constexpr uint64_t RESET_PS = 200000;
constexpr int APB_WAIT_LIMIT = 16;
// No case needs more than 200 us; a run that gets there has hung
constexpr uint64_t TIME_LIMIT_PS = 400ull * 1000 * 1000;

// A case that cannot go on: exit 2, never a pass
struct RunError {
    std::string reason;
};

std::string format(const char *pattern, ...)
{
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

class Bench {
public:
    Bench(int argc, char **argv)
        : context(new VerilatedContext), top(nullptr)
    {
        context->commandArgs(argc, argv);
        for (int n = 1; n < argc; n++) {
            std::string word = argv[n];
            if (word.size() < 2 || word[0] != '+')
                continue;
            size_t equals = word.find('=');
            if (equals == std::string::npos)
                plusargs[word.substr(1)] = "";
            else
                plusargs[word.substr(1, equals - 1)] = word.substr(equals + 1);
        }
    }

    ~Bench()
    {
        if (trace != nullptr)
            std::fclose(trace);
        if (top != nullptr)
            top->final();
    }

    void build()
    {
        top.reset(new Vbench_top(context.get()));
        top->pclk = 0;
        top->ck312 = 0;
        top->presetn = 0;
        top->psel = 0;
        top->penable = 0;
        top->pwrite = 0;
        top->paddr = 0;
        top->pwdata = 0;
        top->clock_pattern = 0;
        top->jitter_on = 0;
        top->dump_on = 0;
        top->eval();
    }

    // plusargs
    bool has(const std::string &name) const { return plusargs.count(name) != 0; }

    std::string text(const std::string &name, const std::string &fallback) const
    {
        auto found = plusargs.find(name);
        return found == plusargs.end() ? fallback : found->second;
    }

    double number(const std::string &name, double fallback) const
    {
        auto found = plusargs.find(name);
        if (found == plusargs.end())
            return fallback;
        char *end = nullptr;
        double value = std::strtod(found->second.c_str(), &end);
        if (found->second.empty() || *end != '\0')
            throw RunError{format("+%s=%s is not a number", name.c_str(), found->second.c_str())};
        return value;
    }

    // time
    void step()
    {
        uint64_t next = next_pclk_ps;
        if (ck312_running && next_ck312_ps < next)
            next = next_ck312_ps;
        now_ps = next;
        context->time(now_ps);
        bool ck312_rose = false;
        if (now_ps == next_pclk_ps) {
            top->pclk = !top->pclk;
            next_pclk_ps += PCLK_HALF_PS;
        }
        if (ck312_running && now_ps == next_ck312_ps) {
            top->ck312 = !top->ck312;
            ck312_rose = top->ck312;
            next_ck312_ps += CK312_HALF_PS;
        }
        top->eval();
        if (ck312_rose) {
            ck312_cycles++;
            for (auto &monitor : monitors)
                monitor();
        }
        if (now_ps > TIME_LIMIT_PS && halted.empty())
            halted = "simulated time passed its limit";
        if (context->gotFinish() && halted.empty())
            halted = "the model called $finish";
    }

    void run_ps(uint64_t span)
    {
        uint64_t until = now_ps + span;
        while (halted.empty()) {
            uint64_t next = next_pclk_ps;
            if (ck312_running && next_ck312_ps < next)
                next = next_ck312_ps;
            if (next > until)
                break;
            step();
        }
    }

    void run_us(double us) { run_ps(static_cast<uint64_t>(us * 1e6)); }

    void wait_pclk(bool level)
    {
        while (halted.empty()) {
            bool before = top->pclk;
            step();
            if (before != top->pclk && top->pclk == level)
                return;
        }
    }

    void start_ck312()
    {
        if (ck312_running)
            return;
        ck312_running = true;
        next_ck312_ps = now_ps + CK312_HALF_PS;
    }

    void stop_ck312() { ck312_running = false; }

    // presetn held low for RESET_PS with PCLK (and CK312 unless stopped) running
    void reset(bool with_ck312)
    {
        if (with_ck312)
            start_ck312();
        top->presetn = 0;
        run_ps(RESET_PS);
        wait_pclk(false);
        top->presetn = 1;
        top->eval();
        released_ps = now_ps;
    }

    double time_us() const { return (static_cast<double>(now_ps) - released_ps) * 1e-6; }

    // APB3, driven on PCLK's falling edge and sampled on its rising edge
    uint32_t apb(bool write, uint32_t address, uint32_t data)
    {
        last_error = false;
        if (!halted.empty() || bus_dead)
            return 0;
        wait_pclk(false);
        top->psel = 1;
        top->penable = 0;
        top->pwrite = write;
        top->paddr = address & 0xFFu;
        top->pwdata = write ? data : 0;
        top->eval();
        wait_pclk(true);
        wait_pclk(false);
        top->penable = 1;
        top->eval();
        uint32_t value = 0;
        bool done = false;
        for (int wait = 0; wait <= APB_WAIT_LIMIT && halted.empty(); wait++) {
            bool ready = top->pready;
            value = top->prdata;
            last_error = top->pslverr;
            wait_pclk(true);
            if (ready) {
                done = true;
                break;
            }
            wait_pclk(false);
        }
        wait_pclk(false);
        top->psel = 0;
        top->penable = 0;
        top->pwrite = 0;
        top->eval();
        if (!done) {
            bus_dead = true;
            if (halted.empty())
                fail(format("APB %s of 0x%02X never completed", write ? "write" : "read", address));
            return 0;
        }
        transfers++;
        return value;
    }

    // checks
    void fail(const std::string &reason) { failures.push_back(reason); }

    bool check(bool good, const std::string &reason)
    {
        if (!good)
            fail(reason);
        return good;
    }

    void must_run()
    {
        if (!halted.empty())
            throw RunError{halted};
    }

    double first_rise_us(const std::string &name) const
    {
        auto found = rises.find(name);
        return found == rises.end() ? -1.0 : found->second;
    }

    // the monitor of every run: first rises and the trace
    void watch_common()
    {
        monitors.push_back([this]() {
            note_rise("locked", top->locked);
            note_rise("settled", top->settled);
            note_rise("prbs_locked", top->prbs_locked);
            if (trace != nullptr && top->presetn)
                std::fprintf(trace, "%.4f %u %u %u %u %u %u %u %u %u\n", time_us(),
                             top->state, top->tcode, top->dt_code, top->dt_adapted,
                             top->iir_code, top->tau_code, top->pi_data_code,
                             top->settled, top->frozen);
        });
    }

    void open_trace(const std::string &path)
    {
        trace = std::fopen(path.c_str(), "w");
        if (trace == nullptr)
            throw RunError{"cannot write the trace " + path};
    }

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vbench_top> top;
    std::map<std::string, std::string> plusargs;
    std::vector<std::function<void()>> monitors;
    std::vector<std::string> failures;
    std::map<std::string, double> rises;
    std::string halted;
    uint64_t now_ps = 0;
    uint64_t next_pclk_ps = PCLK_HALF_PS;
    uint64_t next_ck312_ps = CK312_HALF_PS;
    uint64_t released_ps = 0;
    uint64_t ck312_cycles = 0;
    uint64_t transfers = 0;
    bool ck312_running = false;
    bool last_error = false;
    bool bus_dead = false;
    FILE *trace = nullptr;

private:
    void note_rise(const std::string &name, bool level)
    {
        if (level && top->presetn && rises.count(name) == 0)
            rises[name] = time_us();
    }
};

Bench *bench = nullptr;

// figures
void figure(const char *name, double value) { std::printf("%s = %.6g\n", name, value); }
void figure(const char *name, uint64_t value)
{
    std::printf("%s = %llu\n", name, static_cast<unsigned long long>(value));
}

struct StatusRead {
    uint32_t raw;
    struct vistap_status fields;
};

StatusRead read_status()
{
    StatusRead status;
    status.raw = vistap_status(&status.fields);
    return status;
}

std::string describe(const StatusRead &status)
{
    return format("state %u (%s), error %u", status.fields.state,
                  vistap_state_name(status.fields.state), status.fields.error);
}

// Polls STATUS until one of the states, at most polls times 100 ns
bool wait_for_state(std::initializer_list<unsigned> states, uint32_t polls, StatusRead &status)
{
    for (uint32_t poll = 0; poll < polls; poll++) {
        status = read_status();
        for (unsigned state : states)
            if (status.fields.state == state)
                return true;
        vistap_wait_ns(VISTAP_POLL_NS);
        if (!bench->halted.empty())
            return false;
    }
    return false;
}

bool wait_for_flag(uint32_t flag, uint32_t polls, StatusRead &status)
{
    for (uint32_t poll = 0; poll < polls; poll++) {
        status = read_status();
        if ((status.raw & flag) != 0 || status.fields.state == VISTAP_STATE_ERROR)
            return (status.raw & flag) != 0;
        vistap_wait_ns(VISTAP_POLL_NS);
        if (!bench->halted.empty())
            return false;
    }
    return false;
}

uint32_t sequence_polls() { return vistap_sequence_limit_ns() / VISTAP_POLL_NS + 10; }

// codes applied, as the data-tap correction forms them: round(k * iir / 32) on top, clipped
unsigned corrected_dt(unsigned adapted, unsigned iir, unsigned k)
{
    unsigned total = adapted + ((k * iir + 16u) >> 5);
    return total > 31u ? 31u : total;
}

// ---- the logic bench's own cases ----

void case_bringup(Bench &b)
{
    b.reset(true);
    vistap_start();
    StatusRead status{};
    bool locked = wait_for_flag(VISTAP_STATUS_LOCKED, sequence_polls(), status);
    b.must_run();
    if (!b.check(locked, "the CDR never locked: " + describe(status)))
        return;
    vistap_clear_counters();
    bool ended = wait_for_state({VISTAP_STATE_TRACK, VISTAP_STATE_ERROR}, sequence_polls(), status);
    b.must_run();
    if (!b.check(ended && status.fields.state == VISTAP_STATE_TRACK,
                 "bring-up did not reach track: " + describe(status)))
        return;
    double track_us = b.time_us();
    b.run_us(4.0);
    b.must_run();
    status = read_status();
    uint32_t bits = 0, errors = 0;
    vistap_read_prbs(&bits, &errors);
    vistap_codes codes{};
    vistap_read_codes(&codes);
    b.must_run();

    b.check(status.fields.state == VISTAP_STATE_TRACK, "left track: " + describe(status));
    b.check(status.fields.cal_done, "STATUS.cal_done is 0 in track");
    b.check(status.fields.prbs_locked, "the PRBS7 checker is not synchronised in track");
    b.check(errors == 0, format("%u PRBS errors in %u bits after lock", errors, bits));
    // from the clear at lock to 4 us after track, less the checker's few words of latency
    uint32_t least = static_cast<uint32_t>((4.0 + track_us - b.first_rise_us("locked")) * 1e4 * 0.9);
    b.check(bits >= least, format("only %u PRBS bits checked after lock, at least %u expected", bits, least));
    b.check(codes.tcode > 0 && codes.tcode < 31, format("TCODE %u at a code end", codes.tcode));
    b.check(codes.pi_edge == ((codes.pi_data + 16u) & 63u),
            format("edge code %u is not 16 above data code %u", codes.pi_edge, codes.pi_data));
    figure("lock_us", b.first_rise_us("locked"));
    figure("track_us", track_us);
    figure("tcode", static_cast<uint64_t>(codes.tcode));
    figure("prbs_bits", static_cast<uint64_t>(bits));
    figure("prbs_errors", static_cast<uint64_t>(errors));
}

void case_cal_fail(Bench &b)
{
    if (!b.has("cal_target_ohm"))
        throw RunError{"cal_fail needs +cal_target_ohm outside the termination's range"};
    b.reset(true);
    int result = vistap_bringup();
    b.must_run();
    StatusRead status = read_status();
    vistap_codes codes{};
    vistap_read_codes(&codes);
    b.check(result == VISTAP_ERROR_CAL_FAILED,
            format("bring-up returned %d (%s), not calibration failed", result, vistap_result_name(result)));
    b.check(status.fields.state == VISTAP_STATE_ERROR && status.fields.error == VISTAP_ERROR_CAL_FAILED,
            "STATUS is " + describe(status) + ", not error 2 in state 15");
    b.check(status.fields.cal_done, "STATUS.cal_done is 0 after the search");
    b.check(codes.tcode == 0 || codes.tcode == 31, format("the search ended at TCODE %u, not at a code end", codes.tcode));
    figure("tcode", static_cast<uint64_t>(codes.tcode));
}

void case_ck312_missing(Bench &b)
{
    b.reset(false);
    for (uint32_t address = VISTAP_ID; address <= VISTAP_LAST_REGISTER; address += 4) {
        vistap_reg_read(address);
        b.check(!b.last_error, format("pslverr on a read of 0x%02X without CK312", address));
    }
    b.check(vistap_check_id() == VISTAP_OK, "ID is wrong without CK312");
    StatusRead status = read_status();
    b.check(!status.fields.ck312_present, "STATUS.ck312_present is 1 with CK312 stopped");
    vistap_set_k(42);
    b.check(vistap_reg_read(VISTAP_K) == 42u, "K does not read back 42 without CK312");

    double started_us = b.time_us();
    int result = vistap_bringup();
    double ended_us = b.time_us();
    b.must_run();
    status = read_status();
    b.check(result == VISTAP_ERROR_CK312_MISSING,
            format("bring-up returned %d (%s), not CK312 missing", result, vistap_result_name(result)));
    b.check(status.fields.state == VISTAP_STATE_ERROR && status.fields.error == VISTAP_ERROR_CK312_MISSING,
            "STATUS is " + describe(status) + ", not error 1 in state 15");
    double timeout_us = 4096 * VISTAP_PCLK_NS * 1e-3;
    b.check(ended_us - started_us >= timeout_us,
            format("CK312 declared missing after %.2f us, before the %.2f us time-out", ended_us - started_us, timeout_us));
    b.check(b.transfers > 0 && !b.bus_dead, "the bus stopped answering");

    // the write above reaches the CK312 side once CK312 runs
    b.start_ck312();
    b.run_us(2.0);
    b.must_run();
    status = read_status();
    b.check(status.fields.ck312_present, "STATUS.ck312_present stays 0 after CK312 starts");
    b.check(b.top->lane_k == 42u, format("K on the CK312 side is %u after CK312 starts, not 42", b.top->lane_k));
    figure("missing_after_us", ended_us - started_us);
}

void case_clock_pattern_train(Bench &b)
{
    if (b.text("pattern", "") != "clock")
        throw RunError{"clock_pattern_train needs +pattern=clock"};
    struct Codes {
        unsigned dt, iir, tau;
        bool taken;
    } at_adapt{0, 0, 0, false};
    bool settled_seen = false, moved = false;
    b.monitors.push_back([&]() {
        if (b.top->lane_state == VISTAP_STATE_ADAPT && !at_adapt.taken)
            at_adapt = {b.top->dt_adapted, b.top->iir_code, b.top->tau_code, true};
        if (at_adapt.taken && b.top->lane_state == VISTAP_STATE_ADAPT) {
            settled_seen = settled_seen || b.top->settled;
            moved = moved || b.top->dt_adapted != at_adapt.dt || b.top->iir_code != at_adapt.iir ||
                    b.top->tau_code != at_adapt.tau;
        }
    });
    b.reset(true);
    int result = vistap_bringup();
    b.must_run();
    StatusRead status = read_status();
    uint32_t moves = vistap_adapt_moves();
    b.must_run();
    b.check(at_adapt.taken, "the sequence never reached adapt: " + describe(status));
    b.check(result == VISTAP_ERROR_ADAPT_TIMEOUT,
            format("bring-up on 1010 returned %d (%s), not the adapt time-out", result, vistap_result_name(result)));
    b.check(status.fields.frozen, "STATUS.frozen is 0 after adapting on 1010");
    b.check(!status.fields.settled && !settled_seen, "the adapter reported settled on 1010");
    b.check(moves == 0, format("ADAPT_MOVES is %u on 1010", moves));
    b.check(!moved, "an adapted code moved on 1010");
    figure("clock_pattern_moves", static_cast<uint64_t>(moves));
}

void case_timeouts(Bench &b)
{
    // clock: CK312 stopped, a short TIMEOUT_CLOCK
    const uint32_t clock_cycles = 300;
    b.reset(false);
    vistap_reg_write(VISTAP_TIMEOUT_CLOCK, clock_cycles);
    double started_us = b.time_us();
    vistap_start();
    StatusRead status = read_status();
    b.check(status.fields.state == VISTAP_STATE_CLOCK_CHECK, "not in clock check after start: " + describe(status));
    bool ended = wait_for_state({VISTAP_STATE_ERROR}, 100, status);
    double took_us = b.time_us() - started_us;
    b.must_run();
    b.check(ended && status.fields.error == VISTAP_ERROR_CK312_MISSING,
            "clock check did not time out with error 1: " + describe(status));
    b.check(took_us >= clock_cycles * VISTAP_PCLK_NS * 1e-3 && took_us <= clock_cycles * VISTAP_PCLK_NS * 1e-3 + 0.5,
            format("the clock time-out of %u PCLK cycles took %.2f us", clock_cycles, took_us));
    b.start_ck312();
    b.run_us(1.0);

    // calibrate, lock and adapt, each with a time-out too short for the step
    struct Step {
        uint32_t address, short_value, normal_value;
        int error;
        const char *name;
    } steps[] = {
        {VISTAP_TIMEOUT_CAL, 10, 1024, VISTAP_ERROR_CAL_TIMEOUT, "calibrate"},
        {VISTAP_TIMEOUT_LOCK, 5, 1250, VISTAP_ERROR_LOCK_TIMEOUT, "lock"},
        {VISTAP_TIMEOUT_ADAPT, 5, 3125, VISTAP_ERROR_ADAPT_TIMEOUT, "adapt"},
    };
    for (const Step &step : steps) {
        vistap_reg_write(step.address, step.short_value);
        int result = vistap_bringup();
        b.must_run();
        status = read_status();
        b.check(result == step.error && status.fields.state == VISTAP_STATE_ERROR,
                format("%s with a time-out of %u cycles: bring-up returned %d (%s), ", step.name,
                       step.short_value, result, vistap_result_name(result)) + describe(status));
        vistap_reg_write(step.address, step.normal_value);
    }

    // the same logic then comes up with the time-outs at reset
    vistap_reg_write(VISTAP_TIMEOUT_CLOCK, 4096);
    int result = vistap_bringup();
    b.must_run();
    b.check(result == VISTAP_OK, format("bring-up after the time-outs returned %d (%s)", result, vistap_result_name(result)));
}

void case_prbs_errors(Bench &b)
{
    double every = b.number("error_every", 0);
    double start_ui = b.number("error_start_ui", 0);
    if (every != 64)
        throw RunError{"prbs_errors needs +error_every=64, one flipped bit in every word"};
    bool lock_lost = false;
    double errors_from_us = start_ui * UI_PS * 1e-6 + 0.5;
    b.monitors.push_back([&]() {
        if (b.time_us() > errors_from_us && !b.top->prbs_locked)
            lock_lost = true;
    });
    b.reset(true);
    int result = vistap_bringup();
    b.must_run();
    if (!b.check(result == VISTAP_OK, format("bring-up returned %d (%s)", result, vistap_result_name(result))))
        return;
    if (b.time_us() < errors_from_us)
        b.run_us(errors_from_us - b.time_us());
    vistap_clear_counters();
    b.run_us(0.2);
    uint64_t bits_before = b.top->prbs_bits, errors_before = b.top->prbs_errors;
    b.run_us(4.0);
    uint64_t bits = b.top->prbs_bits - bits_before, errors = b.top->prbs_errors - errors_before;
    uint32_t bits_register = 0, errors_register = 0;
    vistap_read_prbs(&bits_register, &errors_register);
    b.must_run();
    b.check(!lock_lost, "the PRBS7 checker lost its lock with one error a word");
    b.check(bits >= 36000, format("only %llu bits checked in 4 us", static_cast<unsigned long long>(bits)));
    b.check(errors * 64 == bits, format("%llu errors counted in %llu bits, one in 64 sent",
                                        static_cast<unsigned long long>(errors), static_cast<unsigned long long>(bits)));
    // the two registers are read 30 ns apart, about five words, and each copy lags by a few more
    int64_t register_gap = static_cast<int64_t>(bits_register / 64) - static_cast<int64_t>(errors_register);
    b.check(bits_register > 0 && register_gap >= -12 && register_gap <= 12,
            format("PRBS_ERRORS %u against PRBS_BITS %u", errors_register, bits_register));
    figure("prbs_bits", bits);
    figure("prbs_errors", errors);
}

struct Field {
    uint32_t address;
    uint32_t mask;
    uint32_t reset;
    const char *name;
};

void case_registers(Bench &b)
{
    // reset values of every mapped register, read before CK312 starts so that none has moved
    b.reset(false);
    const Field readable[] = {
        {VISTAP_ID, 0xFFFFFFFFu, VISTAP_ID_VALUE, "ID"},
        {VISTAP_CONTROL, 0xFFFFFFFFu, VISTAP_CONTROL_TRACK_ADAPT | VISTAP_CONTROL_CORRECTION, "CONTROL"},
        {VISTAP_STATUS, 0xFFFFFEFFu, 0, "STATUS"},
        {VISTAP_OVERRIDE, 0xFFFFFFFFu, 0, "OVERRIDE"},
        {VISTAP_OVERRIDE_CODES, 0xFFFFFFFFu, 16, "OVERRIDE_CODES"},
        {VISTAP_OVERRIDE_PI, 0xFFFFFFFFu, 0, "OVERRIDE_PI"},
        {VISTAP_CODES, 0xFFFFFFFFu, 16, "CODES"},
        {VISTAP_PI_CODES, 0xFFFFFFFFu, 16u << 8, "PI_CODES"},
        {VISTAP_K, 0xFFFFFFFFu, 11, "K"},
        {VISTAP_CDR_GAIN, 0xFFFFFFFFu, VISTAP_CDR_GAIN_RESET, "CDR_GAIN"},
        {VISTAP_ADAPT, 0xFFFFFFFFu, VISTAP_ADAPT_RESET, "ADAPT"},
        {VISTAP_TIMEOUT_CLOCK, 0xFFFFFFFFu, 4096, "TIMEOUT_CLOCK"},
        {VISTAP_TIMEOUT_CAL, 0xFFFFFFFFu, 1024, "TIMEOUT_CAL"},
        {VISTAP_TIMEOUT_LOCK, 0xFFFFFFFFu, 1250, "TIMEOUT_LOCK"},
        {VISTAP_TIMEOUT_ADAPT, 0xFFFFFFFFu, 3125, "TIMEOUT_ADAPT"},
        {VISTAP_PRBS_BITS, 0xFFFFFFFFu, 0, "PRBS_BITS"},
        {VISTAP_PRBS_ERRORS, 0xFFFFFFFFu, 0, "PRBS_ERRORS"},
        {VISTAP_ADAPT_MOVES, 0xFFFFFFFFu, 0, "ADAPT_MOVES"},
    };
    for (const Field &field : readable) {
        uint32_t value = vistap_reg_read(field.address);
        b.check(!b.last_error, format("pslverr on a read of %s", field.name));
        b.check((value & field.mask) == field.reset,
                format("%s reads 0x%08X after reset, 0x%08X expected", field.name, value & field.mask, field.reset));
    }
    b.start_ck312();
    b.run_us(1.0);

    // the lane side's codes at reset, through CODES and PI_CODES
    vistap_codes codes{};
    vistap_read_codes(&codes);
    b.check(codes.tcode == 16 && codes.dt == 0 && codes.iir == 12 && codes.tau == 3 && codes.pi_data == 0 &&
                codes.pi_edge == 16,
            format("codes at reset: tcode %u dt %u iir %u tau %u pi %u/%u", codes.tcode, codes.dt, codes.iir,
                   codes.tau, codes.pi_data, codes.pi_edge));

    // every RW field with three patterns
    const Field writable[] = {
        {VISTAP_CONTROL, VISTAP_CONTROL_RW_MASK, 0, "CONTROL"},
        {VISTAP_OVERRIDE, 0x0000001Fu, 0, "OVERRIDE"},
        {VISTAP_OVERRIDE_CODES, 0x071F1F1Fu, 0, "OVERRIDE_CODES"},
        {VISTAP_OVERRIDE_PI, 0x0000003Fu, 0, "OVERRIDE_PI"},
        {VISTAP_K, 0x0000003Fu, 0, "K"},
        {VISTAP_CDR_GAIN, 0x00000F0Fu, 0, "CDR_GAIN"},
        {VISTAP_ADAPT, 0xFFFFFF0Fu, 0, "ADAPT"},
        {VISTAP_TIMEOUT_CLOCK, 0xFFFFFFFFu, 0, "TIMEOUT_CLOCK"},
        {VISTAP_TIMEOUT_CAL, 0xFFFFFFFFu, 0, "TIMEOUT_CAL"},
        {VISTAP_TIMEOUT_LOCK, 0xFFFFFFFFu, 0, "TIMEOUT_LOCK"},
        {VISTAP_TIMEOUT_ADAPT, 0xFFFFFFFFu, 0, "TIMEOUT_ADAPT"},
    };
    const uint32_t patterns[] = {0xFFFFFFFFu, 0x55555555u, 0xAAAAAAAAu, 0x00000000u};
    for (const Field &field : writable) {
        uint32_t before = vistap_reg_read(field.address);
        for (uint32_t pattern : patterns) {
            vistap_reg_write(field.address, pattern & field.mask);
            b.check(!b.last_error, format("pslverr on a write of %s", field.name));
            uint32_t value = vistap_reg_read(field.address);
            b.check(value == (pattern & field.mask),
                    format("%s reads 0x%08X after 0x%08X was written", field.name, value, pattern & field.mask));
        }
        vistap_reg_write(field.address, before);
    }

    // writes reach the CK312 side
    vistap_set_k(0x2A);
    vistap_reg_write(VISTAP_OVERRIDE, 0x15);
    vistap_reg_write(VISTAP_TIMEOUT_ADAPT, 0x12345);
    vistap_control(0, VISTAP_CONTROL_TRACK_ADAPT);
    b.run_us(0.5);
    b.check(b.top->lane_k == 0x2A && b.top->lane_override == 0x15 && b.top->lane_timeout_adapt == 0x12345 &&
                !b.top->lane_track_adapt && b.top->lane_correction,
            "register writes did not reach the CK312 side");
    vistap_set_k(11);
    vistap_reg_write(VISTAP_OVERRIDE, 0);
    vistap_reg_write(VISTAP_TIMEOUT_ADAPT, 3125);
    vistap_control(VISTAP_CONTROL_TRACK_ADAPT, 0);

    // pulse fields read as 0
    vistap_control(VISTAP_CONTROL_CLEAR_COUNTERS, 0);
    b.check((vistap_reg_read(VISTAP_CONTROL) & (VISTAP_CONTROL_START | VISTAP_CONTROL_CLEAR_COUNTERS)) == 0,
            "a pulse bit of CONTROL reads as 1");

    // writes to RO registers change nothing; the lane side is held so that the counters stand still
    vistap_lane_reset(true);
    b.run_us(0.5);
    const uint32_t read_only[] = {VISTAP_ID, VISTAP_STATUS, VISTAP_CODES, VISTAP_PI_CODES,
                                  VISTAP_PRBS_BITS, VISTAP_PRBS_ERRORS, VISTAP_ADAPT_MOVES};
    for (uint32_t address : read_only) {
        uint32_t before = vistap_reg_read(address);
        vistap_reg_write(address, ~before);
        b.check(!b.last_error, format("pslverr on a write of RO 0x%02X", address));
        b.check(vistap_reg_read(address) == before, format("a write changed RO register 0x%02X", address));
    }
    vistap_lane_reset(false);

    // unmapped and unaligned addresses
    const uint32_t unmapped[] = {0x48, 0x4C, 0x80, 0xFC, 0x01, 0x06};
    for (uint32_t address : unmapped) {
        uint32_t value = vistap_reg_read(address);
        b.check(b.last_error && value == 0, format("read of unmapped 0x%02X: 0x%08X, pslverr %d", address, value, b.last_error));
        vistap_reg_write(address, 0xFFFFFFFFu);
        b.check(b.last_error, format("no pslverr on a write to unmapped 0x%02X", address));
    }
    b.check(vistap_reg_read(VISTAP_K) == 11u && vistap_reg_read(VISTAP_TIMEOUT_CLOCK) == 4096u,
            "a write to an unmapped address changed a register");
    b.must_run();
    figure("register_transfers", b.transfers);
}

void set_gains_from_plusargs(Bench &b);

void case_tail_change(Bench &b)
{
    double change_ui = b.number("tail_change_ui", -1);
    if (change_ui <= 0 || !b.has("tail_scale"))
        throw RunError{"tail_change needs +tail_scale and +tail_change_ui"};
    double change_us = change_ui * UI_PS * 1e-6;
    // The applied DT code is registered twice after the adapter, so it equals the adapted code of
    // two cycles before (adapted[1]); the checks allow PIPELINE cycles to follow a move or a settle.
    const unsigned PIPELINE = 3;
    struct {
        double move_us = -1, restart_us = -1, resettle_us = -1;
        unsigned applied_unsettled = 0, unapplied = 0, after_settle = 0;
        bool returned = false;
        std::string wrong, after;
    } seen;
    unsigned adapted[PIPELINE] = {0, 0, 0};
    b.monitors.push_back([&]() {
        auto &top = *b.top;
        double now = b.time_us();
        if (now >= change_us && seen.move_us < 0 && (top.iir_step || top.tau_step))
            seen.move_us = now;
        if (seen.move_us >= 0 && seen.resettle_us < 0) {
            if (top.restart_dt && seen.restart_us < 0)
                seen.restart_us = now;
            // after the move the correction stays off, and DT follows its own rule, until every rule has settled
            seen.applied_unsettled = top.correction_applied && !top.settled ? seen.applied_unsettled + 1 : 0;
            if (seen.applied_unsettled > PIPELINE && seen.wrong.empty())
                seen.wrong = format("correction applied at %.3f us while not settled", now);
            seen.unapplied = top.correction_applied ? 0 : seen.unapplied + 1;
            if (seen.unapplied > PIPELINE && top.dt_code != adapted[PIPELINE - 2] && seen.wrong.empty())
                seen.wrong = format("DT %u applied at %.3f us without correction, adapted %u", top.dt_code, now,
                                    adapted[PIPELINE - 2]);
            if (top.settled && now > seen.move_us)
                seen.resettle_us = now;
        } else if (seen.resettle_us >= 0 && seen.after_settle <= PIPELINE) {
            // the correction returns with the settle, unless a rule has moved again meanwhile
            if (++seen.after_settle == PIPELINE) {
                seen.returned = top.correction_applied &&
                                top.dt_code == corrected_dt(adapted[PIPELINE - 2], top.iir_code, top.lane_k);
                seen.after = format("correction %u, DT %u from adapted %u, IIR %u, k %u", top.correction_applied,
                                    top.dt_code, adapted[PIPELINE - 2], top.iir_code, top.lane_k);
                if (!top.settled)
                    seen.after += ", settled fell again";
            }
        }
        for (unsigned n = PIPELINE - 1; n > 0; n--)
            adapted[n] = adapted[n - 1];
        adapted[0] = top.dt_adapted;
    });
    b.reset(true);
    set_gains_from_plusargs(b);
    int result = vistap_bringup();
    b.must_run();
    if (!b.check(result == VISTAP_OK, format("bring-up returned %d (%s)", result, vistap_result_name(result))))
        return;
    b.run_us(0.5);
    b.check(b.top->correction_applied &&
                b.top->dt_code == corrected_dt(b.top->dt_adapted, b.top->iir_code, b.top->lane_k),
            format("before the change: correction %u, DT %u from adapted %u, IIR %u, k %u", b.top->correction_applied,
                   b.top->dt_code, b.top->dt_adapted, b.top->iir_code, b.top->lane_k));
    unsigned iir_before = b.top->iir_code, tau_before = b.top->tau_code;
    if (b.time_us() < change_us)
        b.run_us(change_us - b.time_us());
    iir_before = b.top->iir_code;
    tau_before = b.top->tau_code;
    for (int chunk = 0; chunk < 60 && seen.after_settle <= PIPELINE; chunk++)
        b.run_us(0.5);
    b.must_run();
    bool moved = seen.move_us >= 0;
    b.check(moved, format("neither IIR (%u) nor TAU (%u) moved within 30 us of the change", iir_before, tau_before));
    if (moved) {
        b.check(seen.restart_us >= 0, "the DT rule was not restarted after the IIR or TAU move");
        b.check(seen.wrong.empty(), seen.wrong);
        b.check(seen.resettle_us >= 0, "the rules did not settle again within 30 us of the move");
    }
    if (seen.resettle_us >= 0)
        b.check(seen.returned, "the correction did not return with the settle: " + seen.after);
    figure("iir_before", static_cast<uint64_t>(iir_before));
    figure("iir_after", static_cast<uint64_t>(b.top->iir_code));
    figure("tau_before", static_cast<uint64_t>(tau_before));
    figure("tau_after", static_cast<uint64_t>(b.top->tau_code));
    if (moved)
        figure("move_after_change_us", seen.move_us - change_us);
    if (seen.resettle_us >= 0)
        figure("resettle_after_move_us", seen.resettle_us - seen.move_us);
}

// ---- cases that the model and lane benches call ----

void print_codes()
{
    vistap_codes codes{};
    vistap_read_codes(&codes);
    figure("tcode", static_cast<uint64_t>(codes.tcode));
    figure("dt", static_cast<uint64_t>(codes.dt));
    figure("dt_adapted", static_cast<uint64_t>(codes.dt_adapted));
    figure("iir", static_cast<uint64_t>(codes.iir));
    figure("tau", static_cast<uint64_t>(codes.tau));
    figure("pi_data", static_cast<uint64_t>(codes.pi_data));
}

void set_k_from_plusarg(Bench &b)
{
    if (!b.has("k"))
        return;
    double k = b.number("k", 11);
    if (k < 0 || k > 63 || k != static_cast<int>(k))
        throw RunError{"+k must be an integer from 0 to 63"};
    vistap_set_k(static_cast<unsigned>(k));
}

// +cdr_gain=N, +adapt=N and +timeout_adapt=N replace the reset values of CDR_GAIN, ADAPT and TIMEOUT_ADAPT
void set_gains_from_plusargs(Bench &b)
{
    for (auto [name, address] : {std::pair<const char *, uint32_t>{"cdr_gain", VISTAP_CDR_GAIN},
                                 std::pair<const char *, uint32_t>{"adapt", VISTAP_ADAPT},
                                 std::pair<const char *, uint32_t>{"timeout_adapt", VISTAP_TIMEOUT_ADAPT}}) {
        if (!b.has(name))
            continue;
        double value = std::strtod(b.text(name, "").c_str(), nullptr);
        if (value < 0 || value > 4294967295.0 || value != static_cast<uint32_t>(value))
            throw RunError{format("+%s must be a 32-bit register value", name)};
        vistap_reg_write(address, static_cast<uint32_t>(value));
    }
}

void case_calibrate(Bench &b)
{
    b.reset(true);
    vistap_start();
    StatusRead status{};
    bool left = wait_for_state({VISTAP_STATE_LOCK, VISTAP_STATE_ADAPT, VISTAP_STATE_TRACK, VISTAP_STATE_ERROR},
                               sequence_polls(), status);
    b.must_run();
    if (!left)
        throw RunError{"calibration did not end: " + describe(status)};
    vistap_codes codes{};
    vistap_read_codes(&codes);
    bool failed = status.fields.state == VISTAP_STATE_ERROR;
    figure("tcode", static_cast<uint64_t>(codes.tcode));
    figure("cal_failed", static_cast<uint64_t>(failed));
    if (failed)
        figure("error", static_cast<uint64_t>(status.fields.error));
}

// bring-up to track, with the figures that every training case prints
int train(Bench &b)
{
    b.reset(true);
    set_k_from_plusarg(b);
    set_gains_from_plusargs(b);
    return vistap_bringup();
}

void print_training(Bench &b)
{
    if (b.first_rise_us("locked") >= 0)
        figure("lock_us", b.first_rise_us("locked"));
    if (b.first_rise_us("settled") >= 0)
        figure("settle_us", b.first_rise_us("settled"));
}

void case_train(Bench &b)
{
    int result = train(b);
    b.must_run();
    figure("bringup_end_us", b.time_us());
    if (result == VISTAP_OK) {
        vistap_clear_counters();
        b.run_us(b.number("run_us", 2.0));
    }
    StatusRead status = read_status();
    uint32_t bits = 0, errors = 0;
    vistap_read_prbs(&bits, &errors);
    b.must_run();
    print_training(b);
    figure("state", static_cast<uint64_t>(status.fields.state));
    figure("error", static_cast<uint64_t>(status.fields.error));
    print_codes();
    if (result == VISTAP_OK) {
        figure("prbs_bits", static_cast<uint64_t>(bits));
        figure("prbs_errors", static_cast<uint64_t>(errors));
    }
    b.check(result == VISTAP_OK, format("bring-up returned %d (%s)", result, vistap_result_name(result)));
}

// train, then run on to 1 us after STATUS.settled first rose
bool train_to_settled(Bench &b)
{
    int result = train(b);
    b.must_run();
    if (!b.check(result == VISTAP_OK, format("bring-up returned %d (%s)", result, vistap_result_name(result))))
        return false;
    double settled_us = b.first_rise_us("settled");
    if (!b.check(settled_us >= 0, "STATUS.settled never rose"))
        return false;
    if (b.time_us() < settled_us + 1.0)
        b.run_us(settled_us + 1.0 - b.time_us());
    b.must_run();
    return true;
}

bool alternating(uint32_t word) { return word == 0x55555555u || word == 0xAAAAAAAAu; }

void case_clock_pattern(Bench &b)
{
    bool raised = false;
    int64_t first_cycle = -1;
    uint32_t moves_at_first = 0, moves_before = 0;
    b.monitors.push_back([&]() {
        uint32_t data = static_cast<uint32_t>(b.top->ordered & 0xFFFFFFFFull);
        // the first 1010 bit lies in the cycle before the first whole 1010 word
        if (raised && first_cycle < 0 && alternating(data)) {
            first_cycle = static_cast<int64_t>(b.ck312_cycles) - 1;
            moves_at_first = moves_before;
        }
        moves_before = b.top->adapt_moves;
    });
    if (!train_to_settled(b))
        return;
    // +switch_ns=N moves the switch N ns later, to try it at other instants against the windows
    double delay_ns = b.number("switch_ns", 0);
    if (delay_ns < 0)
        throw RunError{"+switch_ns must not be negative"};
    b.run_ps(static_cast<uint64_t>(delay_ns * 1000));
    b.must_run();
    b.top->clock_pattern = 1;
    raised = true;
    b.run_us(10.0);
    StatusRead status = read_status();
    b.must_run();
    print_training(b);
    if (!b.check(first_cycle >= 0, "no 1010 word reached the logic"))
        return;
    figure("clock_pattern_moves", static_cast<uint64_t>(b.top->adapt_moves - moves_at_first));
    figure("frozen", static_cast<uint64_t>(status.fields.frozen));
    figure("settled", static_cast<uint64_t>(status.fields.settled));
}

void case_jtol(Bench &b)
{
    double mhz = b.number("sj_mhz", 10.0);
    if (mhz <= 0)
        throw RunError{"+sj_mhz must be positive"};
    double periods = b.number("periods", 10.0);
    if (periods < 10)
        throw RunError{"jtol runs at least ten jitter periods"};
    if (!train_to_settled(b))
        return;
    vistap_clear_counters();
    b.run_us(0.1);
    uint64_t bits_before = b.top->prbs_bits, errors_before = b.top->prbs_errors;
    // whole CK312 cycles, rounded up, so that the dump spans every period asked for
    uint64_t cycles = static_cast<uint64_t>(std::ceil(periods * 1e6 / mhz / CK312_PERIOD_PS - 1e-9));
    b.top->jitter_on = 1;
    b.top->dump_on = 1;
    b.run_ps(cycles * CK312_PERIOD_PS);
    b.top->jitter_on = 0;
    b.top->dump_on = 0;
    b.top->eval();
    uint64_t bits = b.top->prbs_bits - bits_before, errors = b.top->prbs_errors - errors_before;
    b.must_run();
    print_training(b);
    figure("jitter_us", cycles * CK312_PERIOD_PS * 1e-6);
    figure("run_ui", cycles * 32);
    figure("prbs_bits", bits);
    figure("prbs_errors", errors);
}

void case_fixed(Bench &b)
{
    vistap_codes codes{};
    auto code = [&](const char *name, double fallback, unsigned top) {
        double value = b.number(name, fallback);
        if (value < 0 || value > top || value != static_cast<unsigned>(value))
            throw RunError{format("+%s must be an integer from 0 to %u", name, top)};
        return static_cast<unsigned>(value);
    };
    codes.tcode = code("tcode", 16, 31);
    codes.dt = code("dt", 0, 31);
    codes.iir = code("iir", 0, 31);
    codes.tau = code("tau", 0, 7);
    codes.pi_data = code("pi_data", 0, 63);
    double run_ui = b.number("run_ui", 0);
    if (run_ui <= 0)
        throw RunError{"fixed needs +run_ui"};
    bool dumping = false, held = true;
    auto at_codes = [&]() {
        auto &top = *b.top;
        return top.tcode == codes.tcode && top.dt_code == codes.dt && top.iir_code == codes.iir &&
               top.tau_code == codes.tau && top.pi_data_code == codes.pi_data;
    };
    b.monitors.push_back([&]() {
        if (dumping && !at_codes())
            held = false;
    });
    b.reset(true);
    vistap_set_overrides(VISTAP_USE_ALL, &codes);
    for (int wait = 0; wait < 100 && !at_codes(); wait++)
        b.run_us(0.05);
    b.must_run();
    if (!at_codes())
        throw RunError{"the overrides did not reach the lane side"};
    uint64_t cycles = static_cast<uint64_t>((run_ui + 31) / 32);
    dumping = true;
    b.top->dump_on = 1;
    b.run_ps(cycles * CK312_PERIOD_PS);
    b.top->dump_on = 0;
    b.top->eval();
    dumping = false;
    b.must_run();
    b.check(held, "a code moved while the overrides held it");
    figure("run_ui", static_cast<uint64_t>(cycles * 32));
}

const std::map<std::string, std::function<void(Bench &)>> cases = {
    {"bringup", case_bringup},
    {"cal_fail", case_cal_fail},
    {"ck312_missing", case_ck312_missing},
    {"clock_pattern_train", case_clock_pattern_train},
    {"timeouts", case_timeouts},
    {"prbs_errors", case_prbs_errors},
    {"registers", case_registers},
    {"tail_change", case_tail_change},
    {"calibrate", case_calibrate},
    {"train", case_train},
    {"clock_pattern", case_clock_pattern},
    {"jtol", case_jtol},
    {"fixed", case_fixed},
};

}  // namespace

// platform calls of the C bring-up code
extern "C" uint32_t vistap_reg_read(uint32_t addr) { return bench->apb(false, addr, 0); }

extern "C" void vistap_reg_write(uint32_t addr, uint32_t value) { bench->apb(true, addr, value); }

extern "C" void vistap_wait_ns(uint32_t ns) { bench->run_ps(static_cast<uint64_t>(ns) * 1000); }

int main(int argc, char **argv)
{
    Bench b(argc, argv);
    bench = &b;
    std::string name = b.text("case", "");
    auto found = cases.find(name);
    if (found == cases.end()) {
        std::fprintf(stderr, "vistap_bench: unknown or missing +case=NAME (%s)\n", name.c_str());
        return 2;
    }
    std::string params = b.text("params", "");
    FILE *file = params.empty() ? nullptr : std::fopen(params.c_str(), "r");
    if (file == nullptr) {
        std::printf("case %s: error: +params=FILE is missing or unreadable (%s)\n", name.c_str(), params.c_str());
        return 2;
    }
    std::fclose(file);
    try {
        b.build();
        if (b.has("trace"))
            b.open_trace(b.text("trace", ""));
        b.watch_common();
        found->second(b);
        b.must_run();
    } catch (const RunError &error) {
        std::printf("case %s: error: %s\n", name.c_str(), error.reason.c_str());
        return 2;
    }
    if (b.failures.empty()) {
        std::printf("case %s: pass\n", name.c_str());
        return 0;
    }
    std::string reasons;
    for (const std::string &failure : b.failures)
        reasons += (reasons.empty() ? "" : "; ") + failure;
    std::printf("case %s: fail: %s\n", name.c_str(), reasons.c_str());
    return 1;
}
