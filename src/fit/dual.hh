#pragma once
#include <cmath>

namespace obtra {

// Forward-mode automatic differentiation: a value and its derivatives with respect to N
// parameters. The device laws are written once as templates on the scalar type and evaluated
// with double (a current) or Dual<N> (a current and one row of the fit's Jacobian).
// Every operation writes a fresh result in place (no copies of its operands, no zero-filling
// before the write): the fits evaluate this some hundred million times.
template <int N>
struct Dual {
  double v;
  double d[N];
  struct NoInit {};
  explicit Dual(NoInit) {}
  Dual() : v(0) { clear(); }
  Dual(double x) : v(x) { clear(); }  // NOLINT: a constant converts implicitly
  void clear() {
    for (int k = 0; k < N; ++k) d[k] = 0;
  }
  static Dual param(double x, int k) {
    Dual r(x);
    r.d[k] = 1;
    return r;
  }
  // f(x) with f'(x) = df: chain rule.
  Dual chain(double f, double df) const {
    Dual r{NoInit{}};
    r.v = f;
    for (int k = 0; k < N; ++k) r.d[k] = df * d[k];
    return r;
  }
  Dual operator-() const { return chain(-v, -1); }
};

template <int N> Dual<N> operator+(const Dual<N>& a, const Dual<N>& b) {
  Dual<N> r{typename Dual<N>::NoInit{}};
  r.v = a.v + b.v;
  for (int k = 0; k < N; ++k) r.d[k] = a.d[k] + b.d[k];
  return r;
}
template <int N> Dual<N> operator-(const Dual<N>& a, const Dual<N>& b) {
  Dual<N> r{typename Dual<N>::NoInit{}};
  r.v = a.v - b.v;
  for (int k = 0; k < N; ++k) r.d[k] = a.d[k] - b.d[k];
  return r;
}
template <int N> Dual<N> operator*(const Dual<N>& a, const Dual<N>& b) {
  Dual<N> r{typename Dual<N>::NoInit{}};
  r.v = a.v * b.v;
  for (int k = 0; k < N; ++k) r.d[k] = a.d[k] * b.v + a.v * b.d[k];
  return r;
}
template <int N> Dual<N> operator/(const Dual<N>& a, const Dual<N>& b) {
  Dual<N> r{typename Dual<N>::NoInit{}};
  const double inv = 1 / b.v, q = a.v * inv;
  r.v = q;
  for (int k = 0; k < N; ++k) r.d[k] = (a.d[k] - q * b.d[k]) * inv;
  return r;
}
template <int N> Dual<N> operator+(const Dual<N>& a, double b) { return a.chain(a.v + b, 1); }
template <int N> Dual<N> operator-(const Dual<N>& a, double b) { return a.chain(a.v - b, 1); }
template <int N> Dual<N> operator*(const Dual<N>& a, double b) { return a.chain(a.v * b, b); }
template <int N> Dual<N> operator/(const Dual<N>& a, double b) { return a.chain(a.v / b, 1 / b); }
template <int N> Dual<N> operator+(double a, const Dual<N>& b) { return b.chain(a + b.v, 1); }
template <int N> Dual<N> operator-(double a, const Dual<N>& b) { return b.chain(a - b.v, -1); }
template <int N> Dual<N> operator*(double a, const Dual<N>& b) { return b.chain(a * b.v, a); }
template <int N> Dual<N> operator/(double a, const Dual<N>& b) { return b.chain(a / b.v, -a / (b.v * b.v)); }
template <int N> Dual<N>& operator+=(Dual<N>& a, const Dual<N>& b) {
  a.v += b.v;
  for (int k = 0; k < N; ++k) a.d[k] += b.d[k];
  return a;
}
template <int N> Dual<N>& operator-=(Dual<N>& a, const Dual<N>& b) {
  a.v -= b.v;
  for (int k = 0; k < N; ++k) a.d[k] -= b.d[k];
  return a;
}
template <int N> Dual<N>& operator+=(Dual<N>& a, double b) { return a.v += b, a; }

template <int N> Dual<N> exp(const Dual<N>& a) {
  double e = std::exp(a.v);
  return a.chain(e, e);
}
template <int N> Dual<N> log(const Dual<N>& a) { return a.chain(std::log(a.v), 1 / a.v); }
template <int N> Dual<N> log1p(const Dual<N>& a) { return a.chain(std::log1p(a.v), 1 / (1 + a.v)); }
template <int N> Dual<N> expm1(const Dual<N>& a) { return a.chain(std::expm1(a.v), std::exp(a.v)); }
template <int N> Dual<N> sqrt(const Dual<N>& a) {
  double s = std::sqrt(a.v);
  return a.chain(s, 0.5 / s);
}

inline double value(double x) { return x; }
template <int N> double value(const Dual<N>& x) { return x.v; }

// ln(1 + e^x) without overflow, and its derivative 1 / (1 + e^-x).
inline double softplus(double x) { return x > 30 ? x + std::log1p(std::exp(-x)) : std::log1p(std::exp(x)); }
template <int N> Dual<N> softplus(const Dual<N>& a) {
  return a.chain(softplus(a.v), 1 / (1 + std::exp(-a.v)));
}

}  // namespace obtra
