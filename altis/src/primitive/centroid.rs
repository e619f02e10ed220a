// ==============================================================================
// centroid.rs: common-centroid assignment of units to matching groups
// ==============================================================================

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Slot {
    pub col: usize,
    pub row: usize,
    pub group: usize,
    pub rule: String,
    pub reflects: Option<(usize, usize)>,
}

// doubled, to stay integer
fn doubled(cols: usize, rows: usize, col: usize, row: usize) -> (i64, i64) {
    (2 * col as i64 - (cols as i64 - 1), 2 * row as i64 - (rows as i64 - 1))
}

// Each point-symmetric pair goes to one group, and the centre unit, where
// the grid has one, to the group of odd size.
pub fn assign(cols: usize, rows: usize, groups: &[usize]) -> Result<Vec<Slot>, String> {
    let total: usize = groups.iter().sum();
    if cols == 0 || rows == 0 {
        return Err("the grid is empty".into());
    }
    if total != cols * rows {
        return Err(format!("groups hold {total} units but the grid has {}", cols * rows));
    }
    if let Some(empty) = groups.iter().position(|&size| size == 0) {
        return Err(format!("group {empty} is empty"));
    }
    let odd: Vec<usize> = (0..groups.len()).filter(|&g| groups[g] % 2 == 1).collect();
    let has_centre = cols % 2 == 1 && rows % 2 == 1;
    if odd.len() > usize::from(has_centre) {
        return Err(format!(
            "{} groups have an odd size, and a {cols}x{rows} grid can centre only {}",
            odd.len(),
            usize::from(has_centre)
        ));
    }

    let mut slots: Vec<Slot> = Vec::new();
    let mut need: Vec<usize> = groups.to_vec();

    if has_centre {
        let group = *odd.first().ok_or("a grid with a centre unit needs one group of odd size")?;
        slots.push(Slot { col: cols / 2, row: rows / 2, group, rule: "centre unit".into(), reflects: None });
        need[group] -= 1;
    }

    // pairs of point reflections, nearest the centre first
    let mut pairs: Vec<((usize, usize), (usize, usize))> = Vec::new();
    for row in 0..rows {
        for col in 0..cols {
            let mirror = (cols - 1 - col, rows - 1 - row);
            if (row, col) < (mirror.1, mirror.0) {
                pairs.push(((col, row), mirror));
            }
        }
    }
    pairs.sort_by_key(|&((c, r), _)| {
        let (x, y) = doubled(cols, rows, c, r);
        (x * x + y * y, r, c)
    });

    for (index, (first, second)) in pairs.into_iter().enumerate() {
        let group = (0..need.len())
            .filter(|&g| need[g] >= 2)
            .max_by_key(|&g| (need[g], std::cmp::Reverse(g)))
            .ok_or("no group is left to take a pair")?;
        slots.push(Slot {
            col: first.0,
            row: first.1,
            group,
            rule: format!("pair {index}, pairs taken nearest the centre first"),
            reflects: None,
        });
        slots.push(Slot {
            col: second.0,
            row: second.1,
            group,
            rule: format!("point reflection of ({},{})", first.0, first.1),
            reflects: Some(first),
        });
        need[group] -= 2;
    }
    slots.sort_by_key(|s| (s.row, s.col));
    Ok(slots)
}

// doubled grid units about the centre
pub fn centroid(cols: usize, rows: usize, slots: &[Slot], group: usize) -> Result<(f64, f64), String> {
    let members: Vec<(i64, i64)> =
        slots.iter().filter(|s| s.group == group).map(|s| doubled(cols, rows, s.col, s.row)).collect();
    if members.is_empty() {
        return Err(format!("group {group} has no unit in the {cols}x{rows} grid"));
    }
    let n = members.len() as f64;
    Ok((members.iter().map(|m| m.0 as f64).sum::<f64>() / n, members.iter().map(|m| m.1 as f64).sum::<f64>() / n))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nine_units_one_group() {
        let slots = assign(3, 3, &[9]).unwrap();
        assert_eq!(slots.len(), 9);
        assert_eq!(centroid(3, 3, &slots, 0).unwrap(), (0.0, 0.0));
        let centre = slots.iter().find(|s| s.rule == "centre unit").unwrap();
        assert_eq!((centre.col, centre.row), (1, 1));
    }

    #[test]
    fn unequal_groups_both_orders() {
        for groups in [[1usize, 8], [8, 1]] {
            let slots = assign(3, 3, &groups).unwrap();
            for g in 0..2 {
                assert_eq!(slots.iter().filter(|s| s.group == g).count(), groups[g]);
                assert_eq!(centroid(3, 3, &slots, g).unwrap(), (0.0, 0.0));
            }
        }
        for groups in [[2usize, 14], [14, 2]] {
            let slots = assign(4, 4, &groups).unwrap();
            for g in 0..2 {
                assert_eq!(slots.iter().filter(|s| s.group == g).count(), groups[g]);
                assert_eq!(centroid(4, 4, &slots, g).unwrap(), (0.0, 0.0));
            }
        }
    }

    #[test]
    fn off_centre_group_is_seen() {
        let slots = vec![
            Slot { col: 0, row: 0, group: 0, rule: String::new(), reflects: None },
            Slot { col: 1, row: 0, group: 1, rule: String::new(), reflects: None },
        ];
        assert_eq!(centroid(2, 1, &slots, 0).unwrap(), (-1.0, 0.0));
        assert_eq!(centroid(2, 1, &slots, 1).unwrap(), (1.0, 0.0));
    }

    #[test]
    fn empty_or_unknown_groups_fail() {
        assert!(assign(3, 3, &[9, 0]).unwrap_err().contains("group 1"));
        assert!(assign(3, 3, &[0, 9]).unwrap_err().contains("group 0"));
        let slots = assign(3, 3, &[9]).unwrap();
        assert!(centroid(3, 3, &slots, 1).is_err());
    }

    #[test]
    fn impossible_requests_fail() {
        assert!(assign(3, 3, &[8]).is_err());
        assert!(assign(4, 4, &[1, 15]).is_err());
        assert!(assign(3, 3, &[3, 3, 3]).is_err());
        assert!(assign(0, 3, &[]).is_err());
    }
}
