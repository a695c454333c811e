//! Plain numbers for SPICE, Tcl and the tables.

/// A size or grid value without float noise, as SPICE, Tcl and the tables take it: 14 and
/// not 14.0, 2.65 and not 2.6500000000000004, 0 and not -0.
pub fn number(value: f64) -> String {
    let text = format!("{value:.4}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_print_plain() {
        assert_eq!(number(14.0), "14");
        assert_eq!(number(2.6500000000000004), "2.65");
        assert_eq!(number(0.15), "0.15");
        assert_eq!(number(13.5), "13.5");
        assert_eq!(number(0.06999999999999999), "0.07");
        assert_eq!(number(0.0), "0");
        assert_eq!(number(-0.0), "0");
        assert_eq!(number(1.8), "1.8");
        assert_eq!(number(100.0), "100");
    }

    #[test]
    fn negative_values_keep_their_sign() {
        assert_eq!(number(-0.9), "-0.9");
        assert_eq!(number(-40.0), "-40");
        assert_eq!(number(-2.6500000000000004), "-2.65");
    }

    // Four decimals are kept, so anything under half a step of 1e-4 is dropped and a
    // negative value that rounds to zero prints as 0.
    #[test]
    fn rounding_at_the_fourth_decimal() {
        assert_eq!(number(0.12344), "0.1234");
        assert_eq!(number(0.12346), "0.1235");
        assert_eq!(number(1.99996), "2");
        assert_eq!(number(0.00004), "0");
        assert_eq!(number(-0.00004), "0");
        assert_eq!(number(-0.00006), "-0.0001");
    }
}
