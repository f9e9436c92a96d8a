"""Quiescent current accuracy."""

from .checks import MeasError, positive, scalar


def iq_error_pct(i_measured, n_ratio, m_ratio, iref):
    """Error of a current against its ideal value N*M*iref, in percent."""
    current = scalar("i_measured", i_measured)
    ideal = positive("n_ratio", n_ratio) * positive("m_ratio", m_ratio) * scalar("iref", iref)
    if ideal == 0:
        raise MeasError("iref: must not be zero")
    return 100 * abs(current - ideal) / abs(ideal)


def worst_iq_error(entries):
    """Largest iq_error_pct over (i_measured, n_ratio, m_ratio, iref) entries."""
    errors = []
    for number, entry in enumerate(entries):
        try:
            i_measured, n_ratio, m_ratio, iref = entry
        except (TypeError, ValueError):
            raise MeasError(f"entry {number}: expected (i_measured, n_ratio, m_ratio, iref), "
                            f"got {entry!r}") from None
        errors.append(iq_error_pct(i_measured, n_ratio, m_ratio, iref))
    if not errors:
        raise MeasError("no entries given")
    return max(errors)
