// Solver benchmark: 1000 alphas for four and six stages, median of 21 runs.
// cargo bench --bench solver
use std::hint::black_box;
use std::time::Instant;

use veering::model::solve;

fn main() {
    let alphas: Vec<f64> = (0..1000).map(|i| i as f64 / 999.0).collect();
    for stages in [4, 6] {
        let mut times: Vec<f64> = (0..21)
            .map(|_| {
                let start = Instant::now();
                for &alpha in &alphas {
                    black_box(solve(black_box(alpha), stages).expect("solves"));
                }
                start.elapsed().as_secs_f64() * 1e3
            })
            .collect();
        times.sort_by(f64::total_cmp);
        println!(
            "solver: {stages} stages, 1000 alphas: median {:.2} ms (least {:.2}, greatest {:.2}, 21 runs)",
            times[10], times[0], times[20]
        );
    }
}
