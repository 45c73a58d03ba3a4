// Four-stage ring: f(band, vctrl) from the loaded ring's points, random-walk phase noise
#include "ring.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace rxm {

namespace {

std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b) {
  std::size_t n = b.size();
  for (std::size_t col = 0; col < n; ++col) {
    std::size_t pivot = col;
    for (std::size_t row = col + 1; row < n; ++row)
      if (std::abs(a[row][col]) > std::abs(a[pivot][col])) pivot = row;
    std::swap(a[col], a[pivot]);
    std::swap(b[col], b[pivot]);
    for (std::size_t row = col + 1; row < n; ++row) {
      double factor = a[row][col] / a[col][col];
      for (std::size_t k = col; k < n; ++k) a[row][k] -= factor * a[col][k];
      b[row] -= factor * b[col];
    }
  }
  std::vector<double> x(n);
  for (std::size_t row = n; row-- > 0;) {
    double sum = b[row];
    for (std::size_t k = row + 1; k < n; ++k) sum -= a[row][k] * x[k];
    x[row] = sum / a[row][row];
  }
  return x;
}

}  // namespace

Spline::Spline(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
  std::size_t n = x_.size();
  if (n < 2 || y_.size() != n) throw std::invalid_argument("a spline needs two or more points");
  m_.assign(n, 0.0);
  if (n == 3) {
    // not-a-knot on three points is the parabola through them
    double d0 = (y_[1] - y_[0]) / (x_[1] - x_[0]), d1 = (y_[2] - y_[1]) / (x_[2] - x_[1]);
    m_.assign(3, 2 * (d1 - d0) / (x_[2] - x_[0]));
  } else if (n > 3) {
    // second derivatives M: the interior's continuity equations, third derivative continuous at x1 and x(n-2)
    std::vector<std::vector<double>> a(n, std::vector<double>(n, 0.0));
    std::vector<double> b(n, 0.0);
    std::vector<double> h(n - 1);
    for (std::size_t i = 0; i + 1 < n; ++i) h[i] = x_[i + 1] - x_[i];
    for (std::size_t i = 1; i + 1 < n; ++i) {
      a[i][i - 1] = h[i - 1];
      a[i][i] = 2 * (h[i - 1] + h[i]);
      a[i][i + 1] = h[i];
      b[i] = 6 * ((y_[i + 1] - y_[i]) / h[i] - (y_[i] - y_[i - 1]) / h[i - 1]);
    }
    a[0][0] = -h[1], a[0][1] = h[0] + h[1], a[0][2] = -h[0];
    a[n - 1][n - 3] = -h[n - 2], a[n - 1][n - 2] = h[n - 3] + h[n - 2], a[n - 1][n - 1] = -h[n - 3];
    m_ = solve(a, b);
  }
}

std::size_t Spline::segment(double x) const {
  std::size_t upper = static_cast<std::size_t>(std::upper_bound(x_.begin(), x_.end(), x) - x_.begin());
  return std::clamp<std::size_t>(upper, 1, x_.size() - 1) - 1;
}

double Spline::value(double x) const {
  if (x < x_.front()) return y_.front() + slope(x_.front()) * (x - x_.front());
  if (x > x_.back()) return y_.back() + slope(x_.back()) * (x - x_.back());
  std::size_t i = segment(x);
  double h = x_[i + 1] - x_[i], a = (x_[i + 1] - x) / h, b = (x - x_[i]) / h;
  return a * y_[i] + b * y_[i + 1] + ((a * a * a - a) * m_[i] + (b * b * b - b) * m_[i + 1]) * h * h / 6;
}

double Spline::slope(double x) const {
  x = std::clamp(x, x_.front(), x_.back());
  std::size_t i = segment(x);
  double h = x_[i + 1] - x_[i], a = (x_[i + 1] - x) / h, b = (x - x_[i]) / h;
  return (y_[i + 1] - y_[i]) / h + ((1 - 3 * a * a) * m_[i] + (3 * b * b - 1) * m_[i + 1]) * h / 6;
}

Ring::Ring(const Params& params) : resetV_(params.gmlf.resetV), stageJitter_(params.ring.stageJitter) {
  for (const auto& band : params.ring.bands) {
    bands_.emplace_back(band.vctrl, band.f);
    resetF_.push_back(bands_.back().value(resetV_));
  }
}

double Ring::frequency(int band, double vctrl) const {
  auto index = static_cast<std::size_t>(band);
  double reset = resetF_.at(index);
  return std::max(1e6, ringScale_ * (reset + kvcoScale_ * (bands_[index].value(vctrl) - reset)));
}

double Ring::kvco(int band, double vctrl) const {
  return ringScale_ * kvcoScale_ * bands_.at(static_cast<std::size_t>(band)).slope(vctrl);
}

double Ring::phaseNoise(double h, double f) const { return 2 * M_PI * f * stageJitter_ * std::sqrt(8 * h * f); }

double Ring::periodJitter(double periods) const { return stageJitter_ * std::sqrt(8 * periods); }

}  // namespace rxm
