// ----------------------------------------------------------------------------
// topvane_rx.cpp  Topvane receiver's IBIS-AMI model
// ----------------------------------------------------------------------------
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <deque>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr double PI = 3.14159265358979323846;

// ---- parameter string ---------------------------------------------------------------------

struct Node {
    std::string name;
    std::vector<std::string> atoms;
    std::vector<Node> kids;
};

class Reader {
public:
    explicit Reader(const std::string &text) : s(text) {}

    Node root()
    {
        Node n = branch();
        skip();
        if (i != s.size())
            throw std::runtime_error("text after the closing parenthesis of " + n.name);
        return n;
    }

private:
    const std::string &s;
    size_t i = 0;

    void skip()
    {
        while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i])))
            ++i;
    }

    std::string token()
    {
        skip();
        if (i >= s.size())
            throw std::runtime_error("the string ends inside a parenthesis");
        if (s[i] == '"') {
            size_t end = s.find('"', i + 1);
            if (end == std::string::npos)
                throw std::runtime_error("unterminated quoted string");
            std::string t = s.substr(i + 1, end - i - 1);
            i = end + 1;
            return t;
        }
        size_t start = i;
        while (i < s.size() && !std::isspace(static_cast<unsigned char>(s[i])) && s[i] != '('
               && s[i] != ')' && s[i] != '"')
            ++i;
        return s.substr(start, i - start);
    }

    Node branch()
    {
        skip();
        if (i >= s.size() || s[i] != '(')
            throw std::runtime_error("expected '('");
        ++i;
        skip();
        Node n;
        if (i < s.size() && (s[i] == '(' || s[i] == ')' || s[i] == '"'))
            throw std::runtime_error("a parenthesis without a name");
        n.name = token();
        for (;;) {
            skip();
            if (i >= s.size())
                throw std::runtime_error("unbalanced parentheses after " + n.name);
            if (s[i] == ')') {
                ++i;
                break;
            }
            if (s[i] == '(')
                n.kids.push_back(branch());
            else
                n.atoms.push_back(token());
        }
        if (!n.atoms.empty() && !n.kids.empty())
            throw std::runtime_error(n.name + " holds both values and parameters");
        return n;
    }
};

double number(const std::string &name, const std::string &text)
{
    char *end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(v))
        throw std::runtime_error(name + ": '" + text + "' is not a number");
    return v;
}

std::vector<double> numbers(const std::string &name, const std::string &text)
{
    std::istringstream in(text);
    std::vector<double> out;
    std::string word;
    while (in >> word)
        out.push_back(number(name, word));
    return out;
}

long integer(const std::string &name, const std::string &text, long lo, long hi)
{
    char *end = nullptr;
    long v = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0')
        throw std::runtime_error(name + ": '" + text + "' is not an integer");
    if (v < lo || v > hi)
        throw std::runtime_error(name + " = " + text + " lies outside " + std::to_string(lo)
                                 + ".." + std::to_string(hi));
    return v;
}

bool boolean(const std::string &name, const std::string &text)
{
    if (text == "True")
        return true;
    if (text == "False")
        return false;
    throw std::runtime_error(name + ": '" + text + "' is neither True nor False");
}

const char *const KEYS[] = {
    "ctle_dc_gain", "ctle_zeros_ghz", "ctle_poles_ghz", "ctle_delay_ps", "th_pole", "th_bw_ghz",
    "t_s_ps", "sample_instant_ps", "thresholds_mv", "cm1_init", "cp1_init", "h1_init",
    "level_init", "offset_init", "adapt", "adapt_taps", "gear"};

struct Params {
    double k = 0, delay_s = 0, th_bw_hz = 0, t_s = 0, instant = 0;
    std::vector<double> zeros_hz, poles_hz, thresholds_mv;
    bool th_pole = true, adapt = true;
    long init[5] = {0, 0, 0, 0, 0};
    long adapt_taps = 0, gear = 0;
};

Params parse(const char *text)
{
    if (!text)
        throw std::runtime_error("no parameter string");
    Node root = Reader(text).root();
    std::map<std::string, std::string> v;
    for (const Node &n : root.kids) {
        if (!n.kids.empty() || n.atoms.size() != 1)
            throw std::runtime_error(n.name + " must hold exactly one value");
        if (!v.emplace(n.name, n.atoms[0]).second)
            throw std::runtime_error(n.name + " is given twice");
    }
    std::set<std::string> known(std::begin(KEYS), std::end(KEYS));
    for (const auto &kv : v)
        if (!known.count(kv.first))
            throw std::runtime_error("unknown parameter " + kv.first);
    for (const char *key : KEYS)
        if (!v.count(key))
            throw std::runtime_error(std::string("missing parameter ") + key);

    Params p;
    p.k = number("ctle_dc_gain", v["ctle_dc_gain"]);
    if (p.k == 0)
        throw std::runtime_error("ctle_dc_gain is 0");
    for (double f : numbers("ctle_zeros_ghz", v["ctle_zeros_ghz"]))
        p.zeros_hz.push_back(f * 1e9);
    for (double f : numbers("ctle_poles_ghz", v["ctle_poles_ghz"]))
        p.poles_hz.push_back(f * 1e9);
    if (p.poles_hz.empty() || p.poles_hz.size() > 6 || p.zeros_hz.size() > p.poles_hz.size())
        throw std::runtime_error("the CTLE fit needs 1 to 6 poles and no more zeros than poles");
    for (double f : p.zeros_hz)
        if (f <= 0)
            throw std::runtime_error("a CTLE zero is not above 0 GHz");
    for (double f : p.poles_hz)
        if (f <= 0)
            throw std::runtime_error("a CTLE pole is not above 0 GHz");
    p.delay_s = number("ctle_delay_ps", v["ctle_delay_ps"]) * 1e-12;
    p.th_pole = boolean("th_pole", v["th_pole"]);
    p.th_bw_hz = number("th_bw_ghz", v["th_bw_ghz"]) * 1e9;
    if (p.th_bw_hz <= 0)
        throw std::runtime_error("th_bw_ghz is not above 0");
    p.t_s = number("t_s_ps", v["t_s_ps"]) * 1e-12;
    p.instant = number("sample_instant_ps", v["sample_instant_ps"]) * 1e-12;
    p.thresholds_mv = numbers("thresholds_mv", v["thresholds_mv"]);
    if (p.thresholds_mv.size() != 7 && p.thresholds_mv.size() != 28)
        throw std::runtime_error("thresholds_mv holds 7 or 28 numbers (4 slices x 7)");
    for (size_t j = 0; j < p.thresholds_mv.size(); ++j)
        if (j % 7 && p.thresholds_mv[j] <= p.thresholds_mv[j - 1])
            throw std::runtime_error("thresholds_mv does not rise within a slice");
    p.init[0] = integer("cm1_init", v["cm1_init"], -32, 31);
    p.init[1] = integer("cp1_init", v["cp1_init"], -32, 31);
    p.init[2] = integer("h1_init", v["h1_init"], -128, 127);
    p.init[3] = integer("level_init", v["level_init"], 0, 1023);
    p.init[4] = integer("offset_init", v["offset_init"], -128, 127);
    p.adapt = boolean("adapt", v["adapt"]);
    p.adapt_taps = integer("adapt_taps", v["adapt_taps"], 0, 31);
    p.gear = integer("gear", v["gear"], 0, 3);
    return p;
}

// ---- front end: state space and its exact step ------------------------------------------

using Matrix = std::vector<std::vector<double>>;

Matrix multiply(const Matrix &a, const Matrix &b)
{
    size_t n = a.size();
    Matrix c(n, std::vector<double>(n, 0.0));
    for (size_t i = 0; i < n; ++i)
        for (size_t k = 0; k < n; ++k)
            if (a[i][k] != 0)
                for (size_t j = 0; j < n; ++j)
                    c[i][j] += a[i][k] * b[k][j];
    return c;
}

Matrix expm(Matrix a)
{
    size_t n = a.size();
    double norm = 0;
    for (const auto &row : a) {
        double s = 0;
        for (double x : row)
            s += std::fabs(x);
        norm = std::max(norm, s);
    }
    int squarings = norm > 0.25 ? static_cast<int>(std::ceil(std::log2(norm / 0.25))) : 0;
    double scale = std::ldexp(1.0, -squarings);
    for (auto &row : a)
        for (double &x : row)
            x *= scale;
    Matrix sum(n, std::vector<double>(n, 0.0)), term(n, std::vector<double>(n, 0.0));
    for (size_t i = 0; i < n; ++i)
        sum[i][i] = term[i][i] = 1.0;
    for (int k = 1; k <= 18; ++k) {
        term = multiply(term, a);
        for (size_t i = 0; i < n; ++i)
            for (size_t j = 0; j < n; ++j) {
                term[i][j] /= k;
                sum[i][j] += term[i][j];
            }
    }
    for (int s = 0; s < squarings; ++s)
        sum = multiply(sum, sum);
    return sum;
}

// The rational part is a cascade of first-order sections (each zero paired with a pole), so
// repeated poles need no special case.  Time is in ps inside the filter.  The pure delay,
// the fit's excess delay less the T&H's pole delay that th.py takes out, is applied by
// sampling the rational output at shifted instants.
struct FrontEnd {
    size_t n = 0;
    Matrix a;
    std::vector<double> b, c;
    double d = 0;
    double delay_ps = 0;

    explicit FrontEnd(const Params &p)
    {
        std::vector<double> poles_ps, zeros_ps;
        for (double f : p.poles_hz)
            poles_ps.push_back(2 * PI * f * 1e-12);
        for (double f : p.zeros_hz)
            zeros_ps.push_back(2 * PI * f * 1e-12);
        double tau_th_ps = 1e12 / (2 * PI * p.th_bw_hz);
        if (p.th_pole)
            poles_ps.push_back(1.0 / tau_th_ps);
        delay_ps = p.delay_s * 1e12 - (p.th_pole ? tau_th_ps : 0.0);

        n = poles_ps.size();
        a.assign(n, std::vector<double>(n, 0.0));
        b.assign(n, 0.0);
        std::vector<double> sig_c(n, 0.0);
        double sig_d = p.k;
        for (size_t i = 0; i < n; ++i) {
            double wp = poles_ps[i];
            double b1 = 0, b0 = wp;
            if (i < zeros_ps.size())
                b1 = wp / zeros_ps[i];
            for (size_t j = 0; j < n; ++j)
                a[i][j] = sig_c[j];
            a[i][i] -= wp;
            b[i] = sig_d;
            for (size_t j = 0; j < n; ++j)
                sig_c[j] *= b1;
            sig_c[i] += b0 - b1 * wp;
            sig_d *= b1;
        }
        c = sig_c;
        d = sig_d;
    }

    // exp of [[A, B, 0], [0, 0, 1], [0, 0, 0]] h: the state after h ps from x with the input
    // rising linearly from u at slope du (a first-order hold)
    Matrix step_matrix(double h) const
    {
        Matrix m(n + 2, std::vector<double>(n + 2, 0.0));
        for (size_t i = 0; i < n; ++i) {
            for (size_t j = 0; j < n; ++j)
                m[i][j] = a[i][j] * h;
            m[i][n] = b[i] * h;
        }
        m[n][n + 1] = h;
        return expm(m);
    }

    void advance(const Matrix &e, std::vector<double> &x, double u, double du) const
    {
        std::vector<double> out(n, 0.0);
        for (size_t i = 0; i < n; ++i) {
            double s = e[i][n] * u + e[i][n + 1] * du;
            for (size_t j = 0; j < n; ++j)
                s += e[i][j] * x[j];
            out[i] = s;
        }
        x = out;
    }

    double output(const std::vector<double> &x, double u) const
    {
        double y = d * u;
        for (size_t i = 0; i < n; ++i)
            y += c[i] * x[i];
        return y;
    }

    // one impulse column in place: y(t_m - delay) on the column's own grid
    void filter(double *col, long rows, double dt_ps) const
    {
        long extra = static_cast<long>(std::ceil(std::fabs(delay_ps) / dt_ps)) + 2;
        long total = rows + extra;
        std::vector<std::vector<double>> states(total, std::vector<double>(n, 0.0));
        std::vector<double> u(total + 1, 0.0);
        for (long m = 0; m < rows; ++m)
            u[m] = col[m];
        Matrix full = step_matrix(dt_ps);
        std::vector<double> x(n, 0.0);
        for (long m = 1; m < total; ++m) {
            advance(full, x, u[m - 1], (u[m] - u[m - 1]) / dt_ps);
            states[m] = x;
        }
        double shift = delay_ps / dt_ps;
        long whole = static_cast<long>(std::floor(shift));
        double frac = shift - whole;
        double h = (1 - frac) * dt_ps;          // from the grid point before t_m - delay
        Matrix part = step_matrix(h);
        for (long m = 0; m < rows; ++m) {
            long src = m - whole - 1;
            double y = 0;
            if (src >= 0 && src + 1 < total) {
                std::vector<double> xs = states[src];
                double du = (u[src + 1] - u[src]) / dt_ps;
                advance(part, xs, u[src], du);
                y = output(xs, u[src] + du * h);
            } else if (src == -1 && frac == 0) {
                y = output(states[0], u[0]);
            }
            col[m] = y;
        }
    }
};

// ---- the RTL's data path (tb/models.py: ffe, dfe with offset, SsLms with dither) -----------

int64_t floor_div(int64_t a, int64_t b)
{
    int64_t q = a / b;
    return (a % b != 0 && ((a < 0) != (b < 0))) ? q - 1 : q;
}

struct Lms {
    static constexpr int FRAC = 12;
    static constexpr int64_t LO[5] = {-32, -32, -128, 0, -128};
    static constexpr int64_t HI[5] = {31, 31, 127, 1023, 127};
    static constexpr int SIGN[5] = {-1, -1, 1, 1, 1};   // cm1 cp1 h1 level offset

    int64_t acc[5] = {0, 0, 0, 0, 0};
    uint32_t lfsr = 0x7FFF;
    bool prev_valid = false;
    uint32_t pd = 0, perr = 0;

    int64_t tap(int i) const { return floor_div(acc[i], 1 << FRAC); }

    int64_t err_level(bool en) const
    {
        int64_t level = tap(3);
        if (!en)
            return level;
        int64_t u = static_cast<int64_t>(lfsr & 0x1F) - 16;
        return std::min<int64_t>(std::max<int64_t>(level + u, 0), 1023);
    }

    void clock(bool in_valid, uint32_t d, uint32_t err, int gear, bool en, long mask)
    {
        if (in_valid && en) {
            int a[32], s[32], ext[34];
            for (int k = 0; k < 32; ++k) {
                a[k] = 2 * static_cast<int>((d >> k) & 1) - 1;
                s[k] = 1 - 2 * static_cast<int>((err >> k) & 1);
            }
            ext[0] = prev_valid ? 2 * static_cast<int>(pd & 1) - 1 : 0;
            ext[1] = prev_valid ? 2 * static_cast<int>((pd >> 1) & 1) - 1 : 0;
            for (int k = 0; k < 32; ++k)
                ext[k + 2] = a[k];
            int64_t g[5] = {0, 0, 0, 0, 0};
            for (int k = 0; k < 32; ++k) {
                if (k < 31)
                    g[0] += s[k] * a[k + 1];
                g[1] += s[k] * ext[k];          // a_{k-2}
                g[2] += s[k] * ext[k + 1];      // a_{k-1}
                g[3] += s[k] * a[k];
                g[4] += s[k];
            }
            if (prev_valid)
                g[0] += (1 - 2 * static_cast<int>(perr)) * a[0];
            int64_t unit = int64_t(1) << (FRAC - 6 - 2 * gear);
            for (int i = 0; i < 5; ++i) {
                if (!((mask >> i) & 1))
                    continue;
                int64_t v = acc[i] + SIGN[i] * g[i] * unit;
                int64_t lo = LO[i] * (int64_t(1) << FRAC);
                int64_t hi = HI[i] * (int64_t(1) << FRAC) + (int64_t(1) << FRAC) - 1;
                acc[i] = std::min(std::max(v, lo), hi);
            }
        }
        if (in_valid) {
            prev_valid = true;
            pd = (d >> 30) & 3;
            perr = (err >> 31) & 1;
            for (int i = 0; i < 5; ++i)
                lfsr = ((lfsr << 1) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)) & 0x7FFF;
        }
    }
};

// rx_core's word schedule: in cycle t the FFE makes word t's y with the taps of cycle t, the
// DFE decides word t-1 with the taps of cycle t-1 (its thresholds are registered), and word
// t-2's decisions and error signs reach sslms
struct DataPath {
    Lms lms;
    bool adapt = true;
    long mask = 0;
    int gear = 0;
    std::vector<int> counts;        // codes of the current word and the next one's first
    int prev = 3;                   // the FFE's reset predecessor (x = -1)
    std::vector<int64_t> y_prev;
    int64_t h1_prev = 0, level_prev = 0, offset_prev = 0;
    int d_last = 0;
    bool have_out = false;
    uint32_t out_d = 0, out_e = 0;
    std::deque<int64_t> z;          // equalised samples not yet shown
    long words = 0;

    void push(int count)
    {
        counts.push_back(count);
        if (counts.size() == 33) {
            cycle();
            counts.erase(counts.begin(), counts.begin() + 32);
        }
    }

    void cycle()
    {
        int64_t cm1 = lms.tap(0), cp1 = lms.tap(1);
        int64_t level = lms.err_level(adapt);
        std::vector<int64_t> y(32);
        for (int i = 0; i < 32; ++i) {
            int64_t x = 2 * counts[i] - 7, xn = 2 * counts[i + 1] - 7;
            int64_t xp = 2 * (i ? counts[i - 1] : prev) - 7;
            y[i] = 16 * x + cm1 * xn + cp1 * xp;
        }
        prev = counts[31];

        bool feed = have_out;
        uint32_t feed_d = out_d, feed_e = out_e;
        have_out = false;
        if (!y_prev.empty()) {
            uint32_t dw = 0, ew = 0;
            int p = d_last;
            for (int k = 0; k < 32; ++k) {
                int64_t zk = y_prev[k] - offset_prev - h1_prev * (2 * p - 1);
                int dk = zk >= 0;
                int ek = zk - level_prev * (2 * dk - 1) < 0;
                dw |= static_cast<uint32_t>(dk) << k;
                ew |= static_cast<uint32_t>(ek) << k;
                z.push_back(zk);
                p = dk;
            }
            d_last = p;
            have_out = true;
            out_d = dw;
            out_e = ew;
        }
        y_prev = y;
        h1_prev = lms.tap(2);
        level_prev = level;
        offset_prev = lms.tap(4);
        if (feed)
            lms.clock(true, feed_d, feed_e, gear, adapt, mask);
        else
            lms.clock(false, 0, 0, gear, adapt, mask);
        ++words;
    }
};

// ---- the model ------------------------------------------------------------------------------

constexpr double Y_UNIT_V = 30e-3 / 32;     // one unit of y at the ADC input
constexpr long LATENCY_UI = 72;             // symbol k is shown from t_k + 72 UI (two words and
                                            // the DFE's look-ahead, with margin)

struct Model {
    Params p;
    FrontEnd *fe = nullptr;
    std::string msg, out;
    double dt_ps = 0, ui_ps = 0;
    // GetWave's state
    Matrix full;
    std::vector<double> x;
    double u_last = 0;
    long n_seen = 0;
    long k_next = 0;              // next symbol to sample
    double t0_ps = 0;             // the first symbol's instant at the front end's output
    long shown_base = 0;          // symbol index of dp.z.front()
    DataPath dp;

    ~Model() { delete fe; }

    double target_ps(long k) const { return t0_ps + k * ui_ps - fe->delay_ps; }

    int count(double v_mv, long k) const
    {
        size_t base = p.thresholds_mv.size() == 28 ? 7 * static_cast<size_t>(k % 4) : 0;
        int c = 0;
        for (size_t j = 0; j < 7; ++j)
            c += v_mv > p.thresholds_mv[base + j];
        return c;
    }

    void taps_out()
    {
        std::ostringstream o;
        const char *names[5] = {"cm1", "cp1", "h1", "level", "offset"};
        o << "(topvane_rx";
        for (int i = 0; i < 5; ++i)
            o << " (" << names[i] << " " << dp.lms.tap(i) << ")";
        o << ")";
        out = o.str();
    }
};

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
              void **AMI_memory_handle, char **msg)
{
    Model *m = new Model;
    if (AMI_memory_handle)
        *AMI_memory_handle = m;
    try {
        if (!impulse_matrix || row_size < 2 || aggressors < 0)
            throw std::runtime_error("no impulse matrix");
        if (!(sample_interval > 0) || !(bit_time > sample_interval))
            throw std::runtime_error("sample_interval and bit_time must be positive, bit_time the longer");
        m->p = parse(AMI_parameters_in);
        m->fe = new FrontEnd(m->p);
        m->dt_ps = sample_interval * 1e12;
        m->ui_ps = bit_time * 1e12;
        if (std::fabs(m->fe->delay_ps) > m->ui_ps)
            throw std::runtime_error("the front end's pure delay exceeds one UI");
        for (long col = 0; col <= aggressors; ++col)
            m->fe->filter(impulse_matrix + col * row_size, row_size, m->dt_ps);

        m->full = m->fe->step_matrix(m->dt_ps);
        m->x.assign(m->fe->n, 0.0);
        m->t0_ps = std::fmod(m->p.instant * 1e12, m->ui_ps);
        if (m->t0_ps < 0)
            m->t0_ps += m->ui_ps;
        while (m->target_ps(0) <= m->dt_ps)
            m->t0_ps += m->ui_ps;
        m->dp.lms = Lms();
        for (int i = 0; i < 5; ++i)
            m->dp.lms.acc[i] = m->p.init[i] * (int64_t(1) << Lms::FRAC);
        m->dp.adapt = m->p.adapt;
        m->dp.mask = m->p.adapt_taps;
        m->dp.gear = static_cast<int>(m->p.gear);

        std::ostringstream o;
        o << "topvane_rx: front end of " << m->fe->n << " poles (T&H pole "
          << (m->p.th_pole ? "on" : "off") << "), pure delay " << m->fe->delay_ps << " ps, "
          << aggressors + 1 << " columns of " << row_size << " samples filtered";
        m->msg = o.str();
        m->taps_out();
    } catch (const std::exception &e) {
        m->msg = std::string("topvane_rx: AMI_Init refused: ") + e.what();
        m->out = "(topvane_rx)";
        if (msg)
            *msg = const_cast<char *>(m->msg.c_str());
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char *>(m->out.c_str());
        return 0;
    }
    if (msg)
        *msg = const_cast<char *>(m->msg.c_str());
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(m->out.c_str());
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                 void *AMI_memory)
{
    Model *m = static_cast<Model *>(AMI_memory);
    if (!m || !m->fe || !wave)
        return 0;
    const FrontEnd &fe = *m->fe;
    double dt = m->dt_ps, ui = m->ui_ps;
    long clocks = 0;
    for (long i = 0; i < wave_size; ++i) {
        long n = m->n_seen++;
        double u = wave[i], t = n * dt;
        if (n == 0) {
            m->u_last = u;
        } else {
            double du = (u - m->u_last) / dt;
            // symbols whose instant falls in (t - dt, t]: the exact state there
            for (;;) {
                double tk = m->target_ps(m->k_next);
                if (tk > t)
                    break;
                double h = tk - (t - dt);
                std::vector<double> xs = m->x;
                fe.advance(fe.step_matrix(h), xs, m->u_last, du);
                double v_mv = fe.output(xs, m->u_last + du * h) * 1e3;
                m->dp.push(m->count(v_mv, m->k_next));
                ++m->k_next;
            }
            fe.advance(m->full, m->x, m->u_last, du);
            m->u_last = u;
        }

        // equalised samples, each shown for one UI from t_k + LATENCY_UI
        double shown = (t - m->t0_ps) / ui - LATENCY_UI;
        long k = static_cast<long>(std::floor(shown));
        while (k > m->shown_base && !m->dp.z.empty()) {
            m->dp.z.pop_front();
            ++m->shown_base;
        }
        double v = 0;
        if (k >= 0 && k == m->shown_base && !m->dp.z.empty())
            v = m->dp.z.front() * Y_UNIT_V;
        if (k >= 0 && std::floor((t - dt - m->t0_ps) / ui - LATENCY_UI) < k && clock_times)
            clock_times[clocks++] = (k + LATENCY_UI) * ui * 1e-12 + m->t0_ps * 1e-12;
        wave[i] = v;
    }
    if (clock_times)
        clock_times[clocks] = -1;
    m->taps_out();
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(m->out.c_str());
    return 1;
}

long AMI_Close(void *AMI_memory)
{
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}  // extern "C"
